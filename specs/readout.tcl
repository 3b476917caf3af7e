# readout_ota sizing choices, read by habsize size
set kit ihp-sg13g2
set cell readout_ota

# channel around the OTA
set csrc 2e-12
set cf 500e-15
set cc 1e-12
set ch 0.5e-12

# load on out1 and out2: the gate of a follower and its wiring, 0 to
# load_max; the nominal part is counted in Ch
set load 2.5e-15
set load_max 5e-15

# also taken off Ch: a fit to the gain bench on the extracted readout
# (doc/extraction.md) for what the schematic lacks, the wiring and plate
# edges on X, the output and across Cf, and for the switches on X and the
# output, their capacitance less the sample switch's charge. 7 fF fitted
# the schematic alone.
set shunt 56e-15

# supplies, references, bias
set vdd 1.2
set vdd_min 1.08
set vdd_max 1.32
set vref 0.3
set vdc 0.1
set ibias 10e-6
set branch 5e-6

# The stage-2 loads of both channels hang on pbias, and an output step
# kicks it through their gate-drain capacitance. The pbias diode branch of
# the shared bias runs this many times the branch current, so that pbias
# recovers within the settling time.
set pbias_units 6

# Every bench holds pbias, vcp and vcn within this of a copy of their diode
# at the branch current before it measures. ngspice's operating-point search
# can land on a false point with pbias near 0 V, 0.6 V to 0.8 V away. MNB3
# sits at a higher VDS than its reference, so vcp reads up to 47 mV under
# its copy at 85 C and 1.32 V; a tenth of ibias moves vcp by 260 mV.
set bias_window 0.08

# channel switches, um
set switches {
    reset  {w 8 l 0.13}
    clamp  {w 2 l 0.13}
    sample {w 2 l 0.13}
}

# local inverter pair of each phase, um
set inverters {
    n {w 1 l 0.13}
    p {w 2 l 0.13}
}

# targets: crossover and margins at ss_hot, margins at tt and ff_cold
set crossover 8e6
set pm_amplify 65
set pm_reset 65
set pm_others 60

# The small-signal estimate of the reset margin reads 1 to 3 deg above the
# loop bench, so the sizing asks it for this much more.
set pm_guard 3
set gain_db 70
set headroom 0.05
set load2_vdsat 0.15
set supply 300e-6

# Each sink must carry at least 1.2 times the tail current, so that neither
# cascode branch starves when the reset steers the pair fully. The sinks sit
# at a lower VDS than their diode and lose about 7 % against the mirror
# ratio, so the ratio is set higher.
set sink_ratio 1.3

# compensation: Miller capacitor against Cc, nulling resistor width in um
set cm_ratio 0.83
set rz_width 1

# VDS kept over VDSAT by the folding sinks and the PMOS mirror. The sink
# margin also sets vcn. MNB3 is not cascoded, so vcp and with it vcn rise
# with the supply, and at 85 C and 1.32 V the NMOS cascodes reach triode at
# 0.8 V out; 70 mV keeps them 10 mV further from it than 80 mV did, and the
# sinks keep 60 mV or more at every case of the headroom test.
set sink_margin 0.07
set mirror_margin 0.1

# gm/ID at ss, 85 C and length in um; fingers and units as the layout draws
# them. tail and the bias mirrors follow their references; load2 gives its
# unit width and habsize picks the unit count.
set devices {
    pair    {gm_id 14 l 1 ng 2 units 4}
    tail    {ng 5 units 5}
    sink    {gm_id 16.7 l 3 ng 6 units 4}
    casc_n  {gm_id 17.4 l 1.2 ng 2 units 4}
    mirror  {gm_id 7.3 l 0.5 ng 2 units 2}
    casc_p  {gm_id 14.8 l 0.5 ng 2 units 4}
    stage2  {gm_id 7.6 l 1 ng 2 units 4}
    load2   {l 0.7 ng 5 w 25}
    bias_n  {ng 6 units 1}
    bias_m  {ng 3 units 1}
    bias_mc {gm_id 21 l 1 ng 2 units 1}
    bias_p  {gm_id 18.8 l 0.5 ng 5 units 1}
    bias_cn {l 2 ng 1 units 1}
    bias_cp {l 1 ng 1 units 1}
}
