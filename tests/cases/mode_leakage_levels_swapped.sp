* stand-in bias levels with V1 above V2
.param v1_level=0.2 v2_level=0.1
