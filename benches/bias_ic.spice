* start of srcref's bias stack for runs with uic: its nodes carry nanoamperes, and from 0 V the
* first steps put them tens of volts outside the rails and stop the run
.ic v(xdut.xsrcref.nb1)={vdd-1*(vdd-0.5)/12} v(xdut.xsrcref.nb2)={vdd-2*(vdd-0.5)/12} v(xdut.xsrcref.nb3)={vdd-3*(vdd-0.5)/12}
.ic v(xdut.xsrcref.nb4)={vdd-4*(vdd-0.5)/12} v(xdut.xsrcref.nb5)={vdd-5*(vdd-0.5)/12} v(xdut.xsrcref.nb6)={vdd-6*(vdd-0.5)/12}
.ic v(xdut.xsrcref.nb7)={vdd-7*(vdd-0.5)/12} v(xdut.xsrcref.nb8)={vdd-8*(vdd-0.5)/12} v(xdut.xsrcref.nb9)={vdd-9*(vdd-0.5)/12}
.ic v(xdut.xsrcref.nb10)={vdd-10*(vdd-0.5)/12} v(xdut.xsrcref.nb11)={vdd-11*(vdd-0.5)/12}
.ic v(xdut.xsrcref.nb)=0.5 v(xdut.vs)=0.35 v(xdut.vr)=0.35
