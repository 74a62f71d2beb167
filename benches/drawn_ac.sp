* ac with one cell drawn: that cell and the drawn core extracted, the rest from schematics
.include core_drawn.spice
.include ac.sp
.end
