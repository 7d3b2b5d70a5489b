Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that gave them. Runs marked "design run" were made once with
``signoff sim signoff/orgel_trim.toml BENCH --corner CORNER`` and are not part of CI.

Pseudo-resistor bounds do not overlap
-------------------------------------

The plan bounds R from below at 6e7 ohm (R noise under 10 uVrms in the band) and from
above at 0.3 mV / Ig, with Ig the gate current of M1 at ff_1v26_85c.

- Cause: the kit's PSP cards carry gate tunnelling current. M1 (four instances of
  w=22.5u l=0.5u, 45 um2 of gate) leaks 74 pA at ff_1v26_85c and 24 pA at tt, so the
  upper bound is about 4 Mohm, fifteen times below the lower one. A smaller pair does not
  help enough, because gm/ID near 22 at 25 uA needs a W/L near 180, and L may not go
  below 0.5 um.
- Fix: the leakage bound is kept, since it protects the trimmed_offset row. R noise at
  4 Mohm is about 30 uVrms in 100 kHz to 20 MHz (kT/C2 shaped by the R C2 corner), well
  inside the 250 uVrms of output_noise, and the high-pass corner rises above the plan's
  20 kHz. The noise bench includes it.

Slew at ss_1v14_85c below budget with Cc = 1.0 pF
-------------------------------------------------

- Cause: with Cc = 1.0 pF the step bench gave 26.9 V/us rising at ss_1v14_85c (design
  run), above the 25 V/us limit but below the plan's 30 V/us budget. The 20 to 80%
  figure is partly linear settling at a crossover of 19.8 MHz.
- Fix: Cc = 0.83 pF (23.5 um square). The same corner then gave 31.5 V/us and a crossover
  of 22.8 MHz, and the lowest phase margin, at ff_1v26_85c, fell from 76.8 to 74.6 deg
  (design runs, step and loop benches).

Nulling resistor and headroom checked at the corners
----------------------------------------------------

``benches/rz.sp`` reads MZ's drain conductance and gm of M6 from the operating point. It
probes devices, so it runs only with ``--schematic`` and is not a CI bench. Design run at
the four corners with Cc = 0.83 pF:

.. list-table::
   :header-rows: 1

   * - Corner
     - RZ (ohm)
     - RZ gm6
     - V(OUT1) (V)
     - MZ overdrive (V)
     - VSD of M5 (V)
     - vdsat of M5 (V)
   * - tt
     - 423
     - 1.19
     - 0.394
     - 0.53
     - 0.358
     - 0.162
   * - ss_1v14_0c
     - 574
     - 1.62
     - 0.449
     - 0.35
     - 0.241
     - 0.148
   * - ss_1v14_85c
     - 728
     - 1.67
     - 0.415
     - 0.45
     - 0.293
     - 0.182
   * - ff_1v26_85c
     - 418
     - 1.09
     - 0.328
     - 0.75
     - 0.500
     - 0.187

RZ stays within 0.7 to 2 times 1/gm6, MZ keeps at least 0.15 V of overdrive, and the
tail keeps vdsat + 50 mV at ss_1v14_0c (0.241 V against 0.198 V).

Trim DAC
--------

The DAC's unit current is referred to a replica pair with the W/L and current density of one
M1 instance a side (w=45u l=1u, four times its area), driven by VREF and VREF / 18 below it
from a divider of 36 equal rppd units. The replica's difference current (16 Iu) is copied to
a diode of sixteen unit copies, filtered at about 22 kHz and shared by the 31 units. The
first circuit used one M1 instance a side, VREF / 36 and eight copies (see the mismatch
attempts below).

- Gate leakage through the filter. The first units (0.5 x 15 um) leaked enough gate
  current to drop 1.3 to 5.9 mV across a 1.7 Mohm filter, so Iu fell by 0.7 to 2.7%,
  differently at each corner. Fix: 4 um2 units at VSG near 0.6 V and 1.45 Mohm, which
  leaves 0.25 to 1.0 mV of drop.
- Drain mismatch of the difference mirror. The copy of the difference current sat up to
  150 mV above its diode, and the long NMOS copied it up to 2.7% high. Fix: an NMOS
  cascode holds the copy's drain at the diode's voltage. The centre step then spreads by
  0.5% over tt, ss and ff instead of 1.2%.
- Start-up. With the cascode biased from the filtered unit line, a power-up transient at
  ss_1v14_0c stayed at zero current. Fix: the cascode is biased from PBIAS.
- Range off centre. With M3 and M4 equal to one M6 instance, the DAC's mid-code current
  (3.6 uA a side) ran in M3 and M4 only, and the systematic offset was -0.23 mV, enough
  to miss trim_range_high by 0.04 mV at tt and ff. Fix: M3 and M4 widened to 6.4 um,
  near the current density of M6, set by the trimdac bench for a centred range
  (design runs at tt, ss_1v14_85c and ff_1v26_85c: vos_min_mv -12.25, -12.08, -12.40 and
  vos_max_mv 12.19, 12.28, 12.07, with a stand-in feedback network).
- Temperature drift, not fixed. The span rises by 3% from 27 to 85 C and falls by 1% at
  0 C, because the replica's drains move apart with temperature. The rows at 27 C are not
  affected. A trimmed correction moves by 3% of itself, about 0.06 mV at 2 mV. Cascoding
  the replica drains would remove it but is short of headroom.

Drawn core
----------

The core is drawn by ``layout/orgel_core.tcl`` (see ``doc/layout.rst``). Failures met while
drawing it:

- The generator's gate contacts on the 0.15 um MFILTER broke M1.b, M2.b and M1.d. Fix: one
  gate contact in the middle and source and drain metal drawn by the script.
- Pads of short gates and narrow devices fell below the 0.144 um2 minimum area of Metal2.
  Fix: larger pads.
- The kit's cap_cmim generator stops at 30 um a side, and four smaller capacitors would not
  match CFILTER's area and perimeter in LVS. Fix: ``wmax 60 lmax 60`` for one 57.7 um
  capacitor, which passes DRC.
- Magic writes rppd without EXTBlock (111/0). Fix: the top script adds it over each
  resistor in the written GDS.
- Two Metal3 lines 0.04 um apart made Magic's netlist writer spin for over ten minutes in
  an LVS run, rather than fail. Fix: the spacing, and LVS is run on each block alone first.
- The kit's inverters came out empty until the standard-cell GDS was read with
  ``gds readonly true`` before the DAC was drawn.
- Magic ends with status 0 after a script error. Fix: the top script ends Magic with
  status 1 on any Tcl error, and ``make layout`` deletes the old GDS and checks that a new
  one was written.

Extraction changed little. The worst figures of the five extracted rows, from the
schematic with estimated wire loads (``make check`` on 47a0bfa) and from the extracted core
with the feedback network's schematic (``make check`` on ca554e0):

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
     - Corner
   * - closed_loop_bw (MHz)
     - 29.5
     - 30.25
     - ss_1v14_85c
   * - phase_margin (deg)
     - 73.3
     - 71.5
     - ff_1v26_85c
   * - slew_rise, slew_fall (V/us)
     - 33.0, 34.6
     - 32.9, 35.1
     - ss_1v14_85c
   * - thd (dBc)
     - -67.2
     - -67.2
     - ss_1v14_85c
   * - output_noise (uVrms)
     - 214.6
     - 214.8
     - ff_1v26_85c

The phase margin at ff_1v26_85c fell by 1.8 deg. INN carries 25 fF of extracted wiring,
mostly to TAIL under the pair's gates, against the 5 fF estimated in the schematic, and
that capacitance lowers the feedback factor. The output noise keeps its 14% margin. signoff
labels these rows "on the schematic", because the feedback network in the same benches
stays a schematic. The mismatch figures moved (untrimmed offset sigma 2.3 mV instead of
2.5 mV, span down to 23.48 mV, steps up to 0.883 mV), because the extracted netlist holds
other devices, M3 and M4 in two halves each among them, and so other mismatch draws.

Crossings of the ranges
-----------------------

Each block's short benches ran once at the crossings that the specification's ranges
allow, outside CI, with ``make crossings`` on commit 848ff7f (schematic, every bench of
``benches/crossings.tcl`` at four corners of its own configuration under build/, 5.5
minutes on four cores). The mismatch rows also ran 20 samples a corner in that run;
the target now passes ``--samples 0``, since those rows belong to tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.26 V, 0 C
     - ff, 1.14 V, 85 C
     - ss, bcs passives, 1.14 V, 85 C
     - ff, wcs passives, 1.26 V, 85 C
   * - bw_mhz (ac)
     - 37.1
     - 38.5
     - 36.0
     - 32.7
   * - pm_deg (loop)
     - 78.9
     - 74.7
     - 76.4
     - 77.3
   * - sr_rise_vus, sr_fall_vus (step)
     - 39.1, 42.0
     - 41.1, 45.9
     - 39.2, 42.1
     - 36.0, 38.9
   * - onoise_uvrms (noise)
     - 153
     - 215
     - 208
     - 200
   * - idd_ma (supply)
     - 0.351
     - 0.358
     - 0.339
     - 0.369
   * - vos_min_mv, vos_max_mv, step_max_mv (trimdac, 27 C, 1.2 V)
     - -12.12, 12.32, 0.795
     - -12.42, 12.09, 0.796
     - -12.12, 12.31, 0.794
     - -12.42, 12.09, 0.796
   * - pr_ig_r_mv, pr_odd_error_pct (feedback)
     - 0.110, 23.2
     - 0.212, 17.7
     - 0.046, 19.8
     - 0.217, 17.3
   * - out_settle_us, unit_ratio (powerup)
     - 141, 1.000
     - 23, 1.000
     - 41, 1.000
     - 27, 1.000

Every row held at the four crossings. One more case lies inside the ranges: fast process
at 1.26 V and 0 C, where the pseudo-resistor is largest while M1 still leaks. A design
run of the feedback bench there gave Ig R of 0.47 mV (0.38 mV at 27 C), above the
0.3 mV of pseudo_resistor_ig_r.

- Cause: R grows 2.8 times from 85 to 0 C (2.97 to 8.30 Mohm), while the gate current
  of M1 falls only from 72 to 56 pA.
- Decision: the case is kept as the row pseudo_resistor_ig_r_cold and listed in
  ``signoff/pending``. The trim at 27 C cancels Ig R, so a trimmed part moves only by its
  drift (+0.09 mV from 27 to 0 C, -0.16 mV from 27 to 85 C at ff), inside the 0.3 mV
  that the after-trim budget gives leakage. A lower R at cold would bring back the
  saturation H3 that the split pseudo-resistor removed.

Trim range and step over mismatch
---------------------------------

The rows trim_span_mismatch (span of 24 mV or more) and trim_step_mismatch (no step above
0.8 mV) hold each of 20 mismatch seeds at tt, 27 C and 1.2 V. With the end steps 1.4%
above the centre step, the common scale of the steps may move by only -1.8% (span) to
+0.7% (largest step) from its nominal value, and the largest step's random part must fit
in the same 0.7%. Two random parts act.

- The replica pair's offset scales every unit current by its ratio to dV. One M1 instance
  a side (11.25 um2) has 0.9 mV of offset sigma, about 3 mV um. For 0.5% at dV = 25 mV the
  offset must fall to 0.125 mV, which needs about 590 um2 a side (W/L of 45 kept, for
  example w=162u l=3.6u) at the same 16 uA. A larger dV needs less area, but the replica
  then works on the bent part of its tanh curve, whose bend follows the corner.
- The units' own mismatch moves the MSB step by the square root of 31 times a unit's error.
  A 4 um2 unit has 1.1% of current sigma, so 0.5% of a step needs 0.09% a unit, 150 times
  the area (about 600 um2 a unit, 28,000 um2 for 31 units and 16 reference copies). Every
  unit's gate leakage flows through MFILTER, so the filter resistor would have to fall by
  the same factor and CFILTER rise to about 750 pF to keep its 22 kHz corner.

Neither area fits a macro of this size, so the rows are out of reach in this architecture.
Three attempts were made, each a 20-seed design run of the trimdac bench at tt
(``signoff sim signoff/orgel_trim.toml trimdac --corner tt --samples 20``), and the locked
trim rows at 27 C and 1.2 V were rerun at ss_1v14_85c and ff_1v26_85c after each change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Span over 20 seeds (mV)
     - Largest step (mV)
     - Outcome
   * - 1
     - first circuit: one M1 instance a side, dV = VREF / 36, 8 reference copies, 4 um2 units
     - 22.11 to 26.61 (sigma 1.20), 7 seeds below 24
     - 0.918 (sigma 0.057), 12 seeds above 0.8
     - the replica's offset dominates (make check on 47a0bfa, and again on this circuit
       without wire loads)
   * - 2
     - replica of four times the area (w=45u l=1u ng=8, same W/L and 16 uA) and dV doubled
       (VREF / 18, two divider units above the tap), 16 reference copies, MND, MNE and
       MCASCODE doubled for the doubled difference current
     - 23.62 to 25.22 (sigma 0.46), 6 seeds below 24
     - 0.853 (sigma 0.020), 17 seeds above 0.8
     - kept: the span's sigma fell 2.6 times and the locked rows hold (-12.12, 12.32 and
       0.795 mV at ss, -12.42, 12.09 and 0.796 mV at ff); the unit mismatch now sets the
       largest step
   * - 3
     - on top of 2, units and reference copies of four times the area (w=1u l=16u)
     - 23.41 to 24.93 (sigma 0.44), 8 seeds below 24
     - 0.824 (sigma 0.015), 9 seeds above 0.8
     - reverted: the larger gates leak 1.9 mV across MFILTER at tt and 3.5 mV at ff
       (V(PLINE) - V(PREF), against 0.54 mV before), the scale fell by 1.0% and 1.8%, and
       the locked trim_range_high fell to 11.88 mV at ff_1v26_85c

The circuit keeps attempt 2. Both rows stay unmet and are listed in ``signoff/pending`` with
these records. A trim that does not rely on 31 matched units (a calibrated step, or
segmented units with a measured step table in the tester) would be the way to meet them.

Bias mirror error
-----------------

- Cause: with L = 1 um, the NMOS sinks of orgel_bias copied 2.5 uA as 3.1 uA (24% high),
  because their drains sit at PBIAS (0.71 V) while the diode sits at 0.32 V.
- Fix: L = 4 um (8% high), and six sink units, so a PMOS unit PU carries about 16 uA and
  the tail about 64 uA at tt. The supply bench then gave 0.35 mA at tt (design run).

Feedback network and pseudo-resistor
------------------------------------

The pseudo-resistor is split in two balanced sections, R1 (INN to MID, two thirds of R)
and R2 (MID to OUT), with CMID (0.94 pF) from MID to VSS. INN takes two capacitor units
from IN and one from OUT, and MID takes matching smaller units, so both nodes see IN and
OUT in the ratio 2 to 1 and MID carries no signal. Each section's gates follow its common
node through an NMOS source follower at 14 nA, divided down inside the cell from the
2.5 uA of IPR.

- Follower bulk on VSS. Body effect let the follower's output trail the common node, so
  the I-V was 61% lopsided and OUT moved by -35 mV under the tone. Fix: bulk on source,
  which needs an isolated p-well (isolbox) when drawn.
- Follower drain effects. Even at L = 10 um the follower tracked its node to only 97%,
  which left -3.6 mV of shift. Fix: a 14 nA follower, so the midpoint capacitors rather
  than the follower carry the gate at 1 MHz.
- Equal midpoint capacitors. The well load kept the common node below half the swing
  (-6 mV with 100 fF caps and 8 fF of well). Fix: the OUT-side capacitor larger by the
  node's estimated ground load.
- One section only. With R at 4 Mohm or less the element saturates near 20 nA, which gave
  H3 at -50 dBc at ff_1v26_85c. Fix: the split R1, MID, R2 with CMID.
- Midpoint capacitors referred to INN leaked R2's uneven charge into INN (H2 of 0.6%).
  Fix: refer them to MID, balanced by units from IN.
- An even split of R gave 65 to 126 uVrms of network noise. R1 at two thirds gives 54 to
  106 uVrms (ideal amplifier, design runs at the four corners).
- Open: R2 with CMID acts like an inductance across C2, so the closed-loop gain peaks by
  about 1.8 dB between 28 and 145 kHz, depending on the corner. The ac bench prints it as
  ``peaking_db``. Lowering it puts ripple on MID and brings the rectification back.
- Open: Ig R is 0.38 mV at ff, 1.26 V and 27 C, and 0.47 mV at 0 C (design runs outside
  the CI corners), above the 0.3 mV budget, because R grows 2.7 times from 85 to 0 C while
  Ig falls by only 21%. The drift of a part trimmed at 27 C stays within +0.09 and -0.16 mV.

Trim procedure and reader
-------------------------

- A failed operating point in ngspice falls back to a transient op that reports success.
  The reader fails on "Transient op started".
- A missing vector is only a warning on stderr, so the reader merges stderr into its pipe
  and fails on it.
- A "singular matrix" warning at the DAC's divider nodes (seed 10 at tt) was followed by
  a converged gmin stepping, and the reader first took it for an error. It is no longer an
  error pattern. Error lines, aborted runs and the transient fallback still fail.
- ``reset``, ``alterparam`` with ``reset``, and sourcing the same deck again did not draw a
  new die in ngspice 45 on a two-NMOS test deck, unlike the plan's expectation. The reader
  refuses these commands anyway, and the bench's re-read check would catch a new draw.
- Untrimmed offset sigma is 2.5 mV over seeds 1 to 20 at tt (design run by the bench
  outside signoff), above the plan's 1.0 mV. M3 and M4 have about 3 um2 each, and the plan
  asks for 20 um2. A larger load would move the second pole, because M6 must keep their
  current density and L. The trim range still covers every seed.

Measurement slips
-----------------

- ngspice's control language has no ``sgn()``. The tone measure takes the sign of the gain
  from the cosine of the phase difference as ``turn / abs(turn)``.
- In Tcl regular expressions ``\b`` is a backspace, not a word boundary, so the test
  harness missed ngspice's error lines until ``\M`` was used. The missing-input test
  caught it.
- Two ``signoff sim`` runs of the same bench at once share one run folder and spoil each
  other. Design runs of one bench are made one at a time.
