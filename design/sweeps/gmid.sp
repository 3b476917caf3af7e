* gm/ID sweep
.lib cornerMOSlv.lib mos_tt
.param ll=0.5u
.temp 27
vd d 0 0.6
vg g 0 0.5
vs s 0 1.2
vdp dp 0 0.6
vgp gp 0 0.7
xn d g 0 0 sg13_lv_nmos w=10u l={ll} ng=1
xp dp gp s s sg13_lv_pmos w=10u l={ll} ng=1
.control
set noaskquit
foreach len 0.13u 0.5u 1u 2u
alterparam ll=$len
reset
dc vg 0.2 0.9 0.05
let idn = -i(vd)
let gm = deriv(idn)
let gmid = gm/idn
let idw = idn/10
print v(g) gmid idw > n_{$len}.txt
dc vgp 1.0 0.3 -0.05
let idp = i(vdp)
let gmp = deriv(idp)
let vsg = 1.2 - v(gp)
print vsg gmp/idp idp/10 > p_{$len}.txt
end
.endc
.end
