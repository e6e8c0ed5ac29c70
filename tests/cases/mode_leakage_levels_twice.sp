* stand-in bias levels with V2 set twice
.param v1_level=0.1 v2_level=0.2
.param v2_level=0.25
