* deck with a placeholder that no argument fills
v1 a 0 @LEVEL@
.op
.end
