* jacur whole circuit under mismatch: the search must still lock within the trim range
.param mc_mm_switch=1
.include $ROOT/benches/cal.sp
