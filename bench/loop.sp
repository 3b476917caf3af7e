* readout_ota loop gain by Tian's probe, amplify phase at four output levels and reset phase
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/readout_ota.spice
.include ../design/readout_bench.spice
.include $ROOT/bench/bias_check.inc

* supplies and references
vsup vdd 0 {vdd}
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}

* phase selects: 1 closes the switch
vselrst selrst 0 0
vselclamp selclamp 0 0
vselsample selsample 0 1
brst rstg 0 v = v(vdd) * v(selrst)
bclamp clampg 0 v = v(vdd) * v(selclamp)
bsample sampleg 0 v = v(vdd) * v(selsample)

* OTA, with the probe between the summing node and its inverting input
xota inn vref out ibias vdd 0 readout_ota
vprobe sum inn dc 0 ac 1
iprobe 0 sum dc 0 ac 0

* channel feedback network with kit devices
xcsrc sum 0 cap_cmim w={csrc_side} l={csrc_side}
xcf sum out cap_cmim w={cf_side} l={cf_side}
xrst out rstg sum 0 sg13_lv_nmos w={reset_w} l={reset_l} ng=1
xcc x out cap_cmim w={cc_side} l={cc_side}
xclamp x clampg vdc 0 sg13_lv_nmos w={clamp_w} l={clamp_l} ng=1
xsample x sampleg hold 0 sg13_lv_nmos w={sample_w} l={sample_l} ng=1
xch hold 0 cap_cmim w={ch_side} l={ch_side}
cload hold 0 {load}

* DC path for the amplify phase; vofs sets the output level above vref.
* 10 Mohm keeps the gate leakage of the large pair from pulling the level off.
vofs out fb dc 0
rdc fb sum 10Meg

.control
set noaskquit

* amplify phase at 0.3, 0.425, 0.675 and 0.8 V out (vref 0.3 V), then reset phase
foreach phase 1 2 3 4 5
  if $phase = 1
    alter vofs dc=0
  end
  if $phase = 2
    alter vofs dc=0.125
  end
  if $phase = 3
    alter vofs dc=0.375
  end
  if $phase = 4
    alter vofs dc=0.5
  end
  if $phase = 5
    alter vofs dc=0
    alter vselrst dc=1
    alter vselclamp dc=1
    * the reset switch alone holds the output, so a reset that never closes
    * leaves it at a rail and the check below refuses the run
    alter rdc=1e12
  end
  op

  * bias lines against their diode copies, and the output at vref in reset
  foreach line pbias vcp vcn
    let line_v = -1
    let line_v = v(xota.$line)
    let copy_v = v(check_$line)
    if abs(line_v - copy_v) > check_window
      echo "bias check: $line $&line_v V against its diode copy $&copy_v V"
      quit 1
    end
  end
  if $phase = 5
    let ota_v = -1
    let ota_v = v(out)
    if abs(ota_v - check_vref) > check_window
      echo "bias check: the OTA output in reset is $&ota_v V against vref $&check_vref V"
      quit 1
    end
  end

  let level = v(out)
  echo "phase $phase"
  if $phase < 5
    echo "out_v = $&level"
  end
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10m 10G
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10m 10G
  let vx1 = {$voltage_run}.v(sum)
  let ip1 = {$voltage_run}.i(vprobe)
  let vx2 = v(sum)
  let ip2 = i(vprobe)
  let loop = -1/(1 - 1/(2*(ip1*vx2 - vx1*ip2) + vx1 + ip2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let gain_db = loop_db[0]
  meas ac crossing when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=crossing
  let pm = 180 + phase_deg
  let ugf = crossing/1e6
  echo "pm_deg = $&pm"
  if $phase < 5
    echo "ugf_mhz = $&ugf"
    if $phase = 1
      echo "ota_gain_end_db = $&gain_db"
    end
    if $phase = 2
      echo "ota_gain_db = $&gain_db"
    end
    if $phase = 3
      echo "ota_gain_db = $&gain_db"
    end
    if $phase = 4
      echo "ota_gain_end_db = $&gain_db"
    end
  else
    echo "reset_ugf_mhz = $&ugf"
  end
end
.endc
.end
