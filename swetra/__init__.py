# Swetra measurement tools
