* stand-in attempt: a cell file that is not there
.include ../../cells/no_such_cell.sp
