* one operating point of a device, biased from its own source; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.temp @TEMP@
vs s 0 @VS@
vg g 0 dc @VG@ ac 1
vd d 0 @VD@
vb b 0 @VB@
x1 d g s b @DEVICE@ w=@W@u l=@L@u ng=1
.control
op
let gm = @n.x1.n@DEVICE@[gm]
let gds = @n.x1.n@DEVICE@[gds]
let id = abs(i(vd))
echo "gm_s = $&gm"
echo "gds_s = $&gds"
echo "id_a = $&id"
* gate capacitance from the gate source's AC current at 1 MHz
ac lin 1 1meg 1meg
let cgate = abs(imag(i(vg))) / (2 * pi * 1e6)
echo "cgg_f = $&cgate"
.endc
.end
