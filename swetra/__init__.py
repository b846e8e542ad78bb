# Swetra measurement tools

from .measure import (
    Eye,
    EnergySplit,
    ReturnLoss,
    crossing_time,
    delay_between,
    duty_cycle,
    energy_per_bit,
    eye,
    peaking_db,
    return_loss_db,
)
from .prbs import (
    Comparison,
    compare,
    compare_symbols,
    decode_thresholds,
    gray_symbols,
    prbs7,
    symbol_bits,
)
