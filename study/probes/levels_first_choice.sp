* bias levels of the first choice, V1 at 0.15 V and V2 at 0.30 V, which the review rows T1 to T3 cite
.param v1_level=0.15 v2_level=0.30
