Study run
.include cells.spice
.end
