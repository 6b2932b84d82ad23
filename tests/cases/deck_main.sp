* deck_main.sp  a bench deck with a control include
.param level = -22
R1 a 0 1k
.control
.include $ROOT/deck_part.ctl
echo "folder $ROOT"
.endc
.end
