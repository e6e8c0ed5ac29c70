* stand-in attempt: a chain of its own, which the load block defines as well
.subckt chain7 in out vdd vss vvss
xa in out vdd vss vvss inv_x1
.ends chain7
