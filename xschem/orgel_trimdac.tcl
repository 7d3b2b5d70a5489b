# Types out xschem/orgel_trimdac.sch: tclsh gen_trimdac.tcl OUTFILE
set out [open [lindex $argv 0] w]
set label_count 0
set unit_w 0.5u
set unit_l 8u
set filter_l 30u
set cap_side 57.7e-6
set replica_w 45u
set replica_l 1u
set replica_ng 8
set divider_units 36
set tap_units 2
set reference_copies 16
set difference_w 4.4u
set cascode_w 8u

proc emit {line} {
    global out
    puts $out $line
}

proc label {x y net {flip 1}} {
    global label_count
    incr label_count
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$label_count lab=$net}"
}

proc note {x y text} {
    emit "T {$text} $x $y 0 0 0.2 0.2 {}"
}

proc nmos {x y name w l ng d g s b} {
    emit "C {sg13g2_pr/sg13_lv_nmos.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_nmos spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $d
    label [expr {$x - 20}] $y $g 0
    label [expr {$x + 20}] [expr {$y + 30}] $s
    label [expr {$x + 20}] $y $b
}

proc pmos {x y name w l ng d g s b} {
    emit "C {sg13g2_pr/sg13_lv_pmos.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_pmos spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y + 30}] $d
    label [expr {$x - 20}] $y $g 0
    label [expr {$x + 20}] [expr {$y - 30}] $s
    label [expr {$x + 20}] $y $b
}

proc rppd {x y name w l top bottom body} {
    emit "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=$w l=$l model=rppd body=$body spiceprefix=X b=0 m=1}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}

proc cmim {x y name w l top bottom} {
    emit "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}

proc inverter {x y name a y_net} {
    emit "C {sg13g2_stdcells/sg13g2_inv_1.sym} $x $y 0 0 {name=$name VDD=VDD VSS=VSS prefix=sg13g2_ }"
    label [expr {$x - 40}] $y $a 0
    label [expr {$x + 40}] $y $y_net
}

proc nor2 {x y name a b y_net} {
    emit "C {sg13g2_stdcells/sg13g2_nor2_1.sym} $x $y 0 0 {name=$name VDD=VDD VSS=VSS prefix=sg13g2_ }"
    label [expr {$x - 60}] [expr {$y - 20}] $a 0
    label [expr {$x - 60}] [expr {$y + 20}] $b 0
    label [expr {$x + 60}] $y $y_net
}

# HEADER AND PORTS
emit "v {xschem version=3.4.7 file_version=1.2}"
emit "G {}"
emit "K {}"
emit "V {}"
emit "S {}"
emit "E {}"
note -400 -480 "Typed out by orgel_trimdac.tcl beside this file: change the script and run it again, never this schematic"
set pin_y -400
set pin_index 0
foreach {symbol port} {
    iopin VDD iopin VSS ipin PBIAS ipin VREF
    ipin T4 ipin T3 ipin T2 ipin T1 ipin T0
    iopin LEGA iopin OUT1 ipin PD
} {
    incr pin_index
    emit "C {$symbol.sym} -400 $pin_y 0 0 {name=p$pin_index lab=$port}"
    incr pin_y 20
}

# REFERENCE DIVIDER
note 0 -560 "RTOP1-2, RBOTTOM1-34: 36 equal rppd units, two above the tap, so dV = VREF / 18 = 25 mV at every corner"
note 0 -540 "0.5 x 48 um each (24.5 kohm), 0.88 Mohm in all: 0.5 uA from VREF, 0.5 mV of drop in its 1 kohm source"
set upper VREF
for {set i 1} {$i <= $divider_units} {incr i} {
    if {$i <= $tap_units} {
        set name RTOP$i
        set lower [expr {$i == $tap_units ? "VTAP" : "UPPER$i"}]
    } else {
        set index [expr {$i - $tap_units}]
        set name RBOTTOM$index
        set lower [expr {$i == $divider_units ? "VSS" : "DIVIDER$index"}]
    }
    set x [expr {(($i - 1) % 12) * 80}]
    set y [expr {-400 + (($i - 1) / 12) * 100}]
    rppd $x $y $name 0.5e-6 48e-6 $upper $lower VSS
    set upper $lower
}

# REPLICA PAIR
note 0 -160 "MRTAIL: one PU, 16 uA, a quarter of M5"
pmos 0 -60 MRTAIL 10u 0.5u 2 REPLICA_TAIL PBIAS VDD VDD
note 0 -140 "MRA, MRB: W/L and current density of one M1 instance (K = 4), L doubled for four times its area against mismatch"
pmos 200 -60 MRA $replica_w $replica_l $replica_ng REPLICA_A VREF REPLICA_TAIL REPLICA_TAIL
pmos 400 -60 MRB $replica_w $replica_l $replica_ng REPLICA_B VTAP REPLICA_TAIL REPLICA_TAIL

# DIFFERENCE MIRRORS
note 0 20 "MNA, MNB: 48 um2 for matching, VGS near V(LEGA) at IA, so the replica drains sit where M1 and M2 drain"
nmos 0 160 MNA 6u 8u 1 REPLICA_A REPLICA_A VSS VSS
nmos 200 160 MNB 6u 8u 1 REPLICA_B REPLICA_A VSS VSS
note 0 40 "MND, MNE: VGS of MNA at the difference current (16 Iu), so MNB sees the drain voltage of MNA"
nmos 400 160 MND $difference_w 8u 1 REPLICA_B REPLICA_B VSS VSS
nmos 600 160 MNE $difference_w 8u 1 MIRROR_OUT REPLICA_B VSS VSS
note 0 60 "MCASDIODE, MCASFOOT: the current density of MCASCODE and MND at 0.45 uA, so MIRROR_OUT sits at V(REPLICA_B)"
nmos 800 160 MCASDIODE 1.12u 2u 1 CASCODE_GATE CASCODE_GATE CASCODE_SOURCE VSS
nmos 1000 160 MCASFOOT 0.62u 8u 1 CASCODE_SOURCE CASCODE_SOURCE VSS VSS
nmos 1200 160 MCASCODE $cascode_w 2u 1 PREF CASCODE_GATE MIRROR_OUT VSS
note 0 80 "MCASBIAS: W/L 1/40 of a PU (0.45 uA), fed from PBIAS so that the cascode is biased before PLINE is up"
pmos 1400 160 MCASBIAS 0.5u 1u 1 CASCODE_GATE PBIAS VDD VDD

# UNIT REFERENCE
note 0 260 "MREF: 16 unit copies carry the difference current, so Iu = (IB - IA) / 16"
for {set i 0} {$i < $reference_copies} {incr i} {
    pmos [expr {($i % 8) * 120}] [expr {360 - ($i / 8) * 100}] MREF$i $unit_w $unit_l 1 PREF PREF VDD VDD
}

# BIAS LINE FILTER
note 0 280 "MFILTER, CFILTER: 1.45 Mohm in triode and 5 pF of MIM to VDD, 22 kHz (20 to 23 kHz over ss and ff)"
nmos 1200 360 MFILTER 0.15u $filter_l 1 PREF PD_N PLINE VSS
cmim 1400 360 CFILTER $cap_side $cap_side PLINE VDD

# UNIT SOURCES
note 0 460 "MUNIT: 4 um2 and VSG near 0.6 V at Iu, so sigma(Iu) is 1.1 percent and the gate leakage drop in MFILTER stays near 0.5 mV"
set group_size {1 2 4 8 16}
for {set bit 0} {$bit < 5} {incr bit} {
    set count [lindex $group_size $bit]
    set y [expr {560 + $bit * 200}]
    for {set i 0} {$i < $count} {incr i} {
        pmos [expr {$i * 120}] $y MUNIT${bit}_$i $unit_w $unit_l 1 GROUP$bit PLINE VDD VDD
    }
}

# STEERING SWITCHES
note 2000 440 "MLEGA, MOUT: small NMOS, VGS of 0.8 V when on and -0.4 V when off at nodes near 0.4 V"
note 2000 460 "XNOROUT, XNORLEGA: MOUT on for Tk low and MLEGA for Tk high, both open in PD so that the units take nothing from the held PLINE"
for {set bit 0} {$bit < 5} {incr bit} {
    set y [expr {560 + $bit * 200}]
    nmos 2000 $y MLEGA$bit 0.5u 0.5u 1 LEGA STEER_LEGA$bit GROUP$bit VSS
    nmos 2200 $y MOUT$bit 0.5u 0.5u 1 OUT1 STEER_OUT$bit GROUP$bit VSS
    nor2 2500 $y XNOROUT$bit T$bit PD STEER_OUT$bit
    nor2 2800 $y XNORLEGA$bit STEER_OUT$bit PD STEER_LEGA$bit
}

# POWER-DOWN
note 0 1600 "PD holds PLINE on CFILTER with MFILTER and every MLEGA and MOUT open, so MUNIT passes nothing."
note 0 1620 "PD pulls PREF to VDD (MREF off), CASCODE_GATE to VSS (MCASDIODE, MCASCODE off),"
note 0 1640 "REPLICA_A to VSS (MNA, MNB off) and REPLICA_B to VSS (MND, MNE off). PBIAS at VDD from orgel_bias turns off MRTAIL and MCASBIAS."
note 0 1660 "MPDREF, MPDCASCODE, MPDREPLICAA, MPDREPLICAB: 0.5u/0.5u, small because nothing drives these lines once PBIAS is at VDD"
inverter 0 1760 XPDINV PD PD_N
pmos 200 1760 MPDREF 0.5u 0.5u 1 PREF PD_N VDD VDD
nmos 400 1760 MPDCASCODE 0.5u 0.5u 1 CASCODE_GATE PD VSS VSS
nmos 600 1760 MPDREPLICAA 0.5u 0.5u 1 REPLICA_A PD VSS VSS
nmos 800 1760 MPDREPLICAB 0.5u 0.5u 1 REPLICA_B PD VSS VSS

# WAKE REFRESH
note 0 1860 "The units' gate current moves the held PLINE by 10 mV (tt) to 23 mV (ff_1v26_85c) in 100 us of PD, too much for MFILTER to remove before BLANK falls."
note 0 1880 "MREFRESH therefore shorts MFILTER from PD falling until WAKE_TIMER, charged by MWAKECHARGE (the current of MCASBIAS), crosses the NOR threshold."
note 0 1900 "MWAKECAP sets that to 1.0 to 1.35 us over ss_1v14_0c, tt and ff_1v26_85c, so REFRESH ends with BLANK still high. It also runs once at power-up."
note 0 1920 "MWAKECHARGE: MCASBIAS's size, so its current follows PBIAS. MWAKERESET: 0.5u/0.5u, empties the timer in PD. MREFRESH: 4u/0.5u, a few kohm against MFILTER's 1.45 Mohm, so PLINE follows PREF within the refresh."
nmos 0 1960 MWAKERESET 0.5u 0.5u 1 WAKE_TIMER PD VSS VSS
pmos 200 1960 MWAKECHARGE 0.5u 1u 1 WAKE_TIMER PBIAS VDD VDD
nmos 400 1960 MWAKECAP 8u 16u 1 VSS WAKE_TIMER VSS VSS
nor2 700 1960 XNORREFRESH WAKE_TIMER PD REFRESH
nmos 1000 1960 MREFRESH 4u 0.5u 1 PREF REFRESH PLINE VSS

close $out
