* stand-in attempt: a temperature of its own
.temp 27
