* jacur whole circuit with act raised during the search: act_eff must wait for cal_done
.include $ROOT/benches/cal_act.sp
.param act_level = 0
.param act_rise = 60u
