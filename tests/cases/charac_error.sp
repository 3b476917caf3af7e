* deck that ngspice refuses: a device name the kit does not define
.lib cornerMOSlv.lib mos_tt
.temp 27
vd d 0 0.6
vg g 0 0
x1 d g 0 0 sg13_lv_nfet w=10u l=0.13u ng=1
.control
dc vg 0 1.2 0.01
.endc
.end
