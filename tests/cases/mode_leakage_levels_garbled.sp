* stand-in bias levels with a garbled V1
.param v1_level=0.1O v2_level=0.2
