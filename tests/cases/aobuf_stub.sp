* stand-in aobuf_x4 for the buffered select probe: an ideal buffer through stub_buffer_ohm
* into 100 fF
.subckt aobuf_x4 A X VPWR VSS VVSS
ebuffer drive VSS A VSS 1
rbuffer drive X {stub_buffer_ohm}
cbuffer X VSS 100f
.ends aobuf_x4
