* deck with a placeholder that no argument fills
v1 a 0 @LEVEL@
.control
op
let level = v(a)
echo "level = $&level"
.endc
.end
