* srcref at the standby array's DC solution, for runs with uic: the bias stack carries
* nanoamperes and settles over microseconds, so it starts where the reference part found it.
* VR and VS leave their .ic in the first step, as srcref's other nodes start at 0 V
.param dcnb1=0 dcnb2=0 dcnb3=0 dcnb4=0 dcnb5=0 dcnb6=0 dcnb7=0 dcnb8=0 dcnb9=0 dcnb10=0 dcnb11=0
.param dcnb=0 dcvr=0 dcvs=0
.ic v(xdut.xsrcref.nb1)={dcnb1} v(xdut.xsrcref.nb2)={dcnb2} v(xdut.xsrcref.nb3)={dcnb3}
.ic v(xdut.xsrcref.nb4)={dcnb4} v(xdut.xsrcref.nb5)={dcnb5} v(xdut.xsrcref.nb6)={dcnb6}
.ic v(xdut.xsrcref.nb7)={dcnb7} v(xdut.xsrcref.nb8)={dcnb8} v(xdut.xsrcref.nb9)={dcnb9}
.ic v(xdut.xsrcref.nb10)={dcnb10} v(xdut.xsrcref.nb11)={dcnb11}
.ic v(xdut.xsrcref.nb)={dcnb} v(xdut.vr)={dcvr} v(xdut.vs)={dcvs}
