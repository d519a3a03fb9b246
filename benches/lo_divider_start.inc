* Divider start state, solved in the operating point. The 20 mV split is enough for the latches to regenerate
* in a known direction, and small enough that the AC-coupled converter stages settle within a few cycles.
* Fixed levels, because .ic takes no expressions.
.ic v(ip)=0.95 v(in)=0.93 v(qp)=0.95 v(qn)=0.93
