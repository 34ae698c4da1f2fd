acbench test deck that includes a file that is not there
.include cells/absent.spice
Vin in 0 1
.end
