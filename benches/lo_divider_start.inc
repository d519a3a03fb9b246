* Divider start state: master and slave outputs set apart, solved in the operating point.
* Fixed levels, because .ic takes no expressions.
.ic v(ip)=1.0 v(in)=0.6 v(qp)=1.0 v(qn)=0.6
