* deck_no_end.sp  a deck without its end line
R1 a 0 1k
