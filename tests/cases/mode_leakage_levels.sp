* stand-in bias levels of the mode leakage probe tests
.param v1_level=0.1 v2_level=0.2
