* Outputs of the threshold deck that its decision reads. Its point runs save only these,
* which leaves the solution unchanged and saves the bench the storage of every node.
.save v(outp) v(outn)
