* Divider start state: master and slave outputs set apart, solved in the operating point.
* Fixed levels, because .ic takes no expressions.
.ic v(xdut.ip)=1.0 v(xdut.in)=0.6 v(xdut.qp)=1.0 v(xdut.qn)=0.6
