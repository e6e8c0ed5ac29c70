* tap: ptap to VSS and ntap to VPWR; VVSS passes through on its track
.SUBCKT tap VPWR VSS VVSS
.ENDS tap
