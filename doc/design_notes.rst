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
allow, outside CI, with ``make crossings`` on commit 81cb4d5 (extracted core with the
feedback network's schematic, every bench of ``benches/crossings.tcl`` at four corners of
its own configuration under build/, 8 jobs, no mismatch samples). The first run, on commit
848ff7f before the modes, gave figures within a few percent of these.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.26 V, 0 C
     - ff, 1.14 V, 85 C
     - ss, bcs passives, 1.14 V, 85 C
     - ff, wcs passives, 1.26 V, 85 C
   * - bw_mhz (ac)
     - 38.2
     - 39.7
     - 37.0
     - 33.6
   * - pm_deg (loop)
     - 76.3
     - 71.9
     - 73.3
     - 74.8
   * - sr_rise_vus, sr_fall_vus (step)
     - 38.3, 42.3
     - 40.1, 46.2
     - 38.2, 42.6
     - 35.5, 39.3
   * - onoise_uvrms (noise)
     - 154
     - 217
     - 210
     - 201
   * - idd_ma (supply)
     - 0.347
     - 0.355
     - 0.335
     - 0.366
   * - vos_min_mv, vos_max_mv, step_max_mv (trimdac, 27 C, 1.2 V)
     - -12.10, 12.29, 0.793
     - -12.41, 12.07, 0.795
     - -12.09, 12.28, 0.793
     - -12.41, 12.07, 0.795
   * - pr_ig_r_mv, pr_odd_error_pct (feedback)
     - 0.110, 23.2
     - 0.222, 17.5
     - 0.046, 19.7
     - 0.228, 17.0
   * - out_settle_us, unit_ratio (powerup)
     - 149, 1.000
     - 24, 1.000
     - 43, 1.000
     - 29, 1.000
   * - blank_error_mv, free_error_mv (overload)
     - 0.24, 25.1
     - 0.61, 137
     - 0.15, 103
     - 0.64, 200
   * - pd_supply_ua, wake_error_mv (wake)
     - 0.0016, 0.51
     - 0.238, 0.53
     - 0.014, 0.43
     - 0.258, 0.57
   * - nbias_error_mv, pline_error_mv (wake)
     - -0.001, 0.29
     - -0.109, 2.16
     - -0.062, 1.05
     - -0.044, 1.68

Every row held at the four crossings, apart from the stretch row overload_free_error,
which misses at every corner (BLANK is the recovery that the chip uses). One more case
lies inside the ranges: fast process at 1.26 V and 0 C, where the pseudo-resistor is largest while M1 still leaks. A design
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

Logic bench
-----------

The ``logic`` bench runs the trim register (orgel_trim_ctrl) in Icarus with its CODE
driving the real-number model (orgel_trim_model). The logic has no analog corner, so the
bench names its own, tt at 1.2 V and 27 C, and makes the one transistor run that the model
needs: OUT at rest for each of the 32 codes on one die, from DC sweeps of the two low bits
with the upper three moved by alter. It refuses any other corner.

signoff gives a ``no_corners`` command with a cell list what it gives any command bench:
``$SIGNOFF_HEADER`` with the tt models, ``.temp 27`` and ``vdd=1.2``, ``$SIGNOFF_NETLIST``
with the extracted core and the feedback network's schematic, ``SIGNOFF_CORNER=tt`` and a
start-up file for ngspice. It also insists that the command reads the netlist. We found
this with a throwaway configuration whose command only printed its environment, under
``signoff sim`` and ``signoff run`` alike. The bench therefore builds its deck from the
header and the netlist, as the trim bench does.

The measured offsets go into a parameter file for the model. The other parameters are
typed-in values from the design budgets (C1 2 pF, C2 1 pF, a0 400, poles at 250 kHz and
100 MHz, 40 V/us, no a2 or a3), which the bench does not judge. The model's noise is off
and IN is held at 0.45 V. A second instance of the model, driven with the code that the
register should hold, gives the level that OUT must match, and the testbench first checks
that the model gives the 32 codes distinct levels. It checks:

.. list-table::
   :header-rows: 1

   * - Sequence
     - Checks
   * - Power-up reset, RST_N from unknown to low
     - CODE 10000 and SDO 1 in reset, OUT at the level of 10000 after release, then a
       load with nothing shifted leaves CODE at 10000 and OUT there
   * - Serial load of each of the 32 codes, MSB first
     - CODE holds while shifting, SDO before each rising edge reads back the word
       shifted in before, CODE and SDO after the SLOAD edge, OUT 2 us later
   * - Two loads in a row with no shift between
     - CODE keeps the word, and the next read-back gives it unchanged
   * - RST_N low after three bits, then an SLOAD edge in reset
     - CODE 10000, SDO 1, OUT at the level of 10000, a load with nothing shifted keeps
       10000, a read-back of 10000
   * - RST_N low while SCLK is high, just after a load edge
     - the same

SCLK runs at 50 MHz and SDI and SLOAD change on its falling edge, which gives 10 ns of
setup and of hold. During each load SDI carries the complement of the word's last bit, so
a load that also shifted would always change the register. OUT must lie within 10 uV of
the level of the word that was meant. This names the code only if no two codes lie
within twice that tolerance, and the bench fails if any do.

The reset test pulls RST_N low while SCLK, SDI and SLOAD are unknown, then holds it while
those inputs float, go unknown and step through 0, 1, x and z, and resets once more after
a load. It counts every bit of CODE and SDO that is x or z at 11 sample points.

Results of a design run on the working tree after commit abe0cc5, with the model of
commit 1e76fd9 (offsets on the extracted core with the feedback network's schematic,
register and model in Icarus 13). A run takes 30 to 45 s, almost all of it in ngspice.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - failures
     - 0
     - 0
   * - checks
     - 32 or more
     - 206
   * - reset_unknown_bits
     - 0
     - 0 (11 samples)
   * - offset, code 00000
     -
     - -12.918 mV
   * - offset, code 10000
     -
     - -0.287 mV
   * - offset, code 11111
     -
     - +11.572 mV

The planted logic fault (``tests/faults/sload_shifts.patch``) lets the register shift on
the SLOAD edge as well. The logic testbench on a patched copy, with the model's test
parameters, gave 59 failures of 206 checks. A register that resets CODE to 00000, one
whose shift register still resets to 00000 (13 failures), one with CODE[1] and CODE[0]
crossed (19 failed checks of OUT) and one whose reset leaves the shift register alone (8
unknown bits) are tests in ``tests/logic.test``.

- ngspice's ``echo`` prints a vector through ``$&`` with six digits, 1 uV at 0.45 V. The
  sweep prints each level with ``print``, which follows ``numdgt``.
- Icarus 13 has no string ``getc`` and no chained method calls, and a ``case`` on a
  string stopped with run-time errors. The testbench compares strings with ``==`` and
  indexes them.
- Verilator 5 refuses x or z as task arguments (unsupported tristate), so the reset test
  sets the inputs in place.
- A RST_N held low from time 0 resets the register only if the flip-flop's process already
  waits when the value is set, which depends on the simulator's start-up order. Both
  testbenches start RST_N unknown and pull it low later, a falling edge in any simulator.
- The first register cleared its shift register in reset while CODE went to 10000, so a
  load with nothing shifted after a reset moved CODE from mid-scale to 00000, the end of
  the range. The shift register now resets to 10000 too, SDO reads 1 in reset, and the
  testbench makes such a load after the power-up reset and after a later one.

Model
-----

The real-number model (``model/orgel_trim_model.sv``) is the circuit's own loop, stepped
every ``timestep`` (0.1 ns). Its states are deviations from the rest level of the present
code, vref + offset_CODE, so the code moves the rest at once and IN's own DC level never
reaches OUT. Each step works through these lines in order:

- charge at INN: INN = (Q + c1 IN + c2 OUT) / (c1 + c2 + cin), where Q is the charge held
  on the node;
- input pair: the drive is a0 (en - INN), with en one noise sample when the noise is on;
- first pole and slew: x1 closes the share 1 - exp(-2 pi p1 timestep) of its distance to
  the drive, passed through S tanh(change / S) with S = slew_rise or slew_fall times the
  step, and is held within twice the output's swing about the rest;
- second pole: x2 closes the share 1 - exp(-2 pi p2 timestep) of its distance to x1;
- output stage: OUT = rest + x2 + a2 x2^2 + a3 x2^3, held between swing_low and
  swing_high;
- pseudo-resistor: Q grows by timestep (OUT - INN) / r.

The loop gain is T = a0 beta / ((1 + j f / p1) (1 + j f / p2)) with beta = c2 / (c1 + c2
+ cin), so the closed loop divides the output stage's terms by 1 + T at each harmonic,
and its high-pass corner is 1 / (2 pi r c2). The first step takes IN's level as the DC
level that C1 holds (Q = -c1 IN), so a run that starts with IN off the reference starts
at rest. The noise is white, one Gaussian sample a step with sigma noise_density /
sqrt(2 timestep), from a 64-bit LCG that +seed starts. A CODE with an unknown bit gives
NaN. The real circuit answers a code change with a step of OUT that decays with the
network's corner (the tester waits six R C2 for it), which the model leaves out.

The loop is stepped explicitly, with OUT of the last step in the charge at INN, so the
step must stay short against the loop. The model refuses a timestep above 0.05 / p2 or
above 0.05 / (2 pi) of the crossover. A step of 0.5 ns would cost about 5 degrees of
margin at a 28 MHz crossover (2 pi f timestep). In a design run with round parameters
near those of tt, an earlier version of the model with its slew as a hard limit gave the
same THD at 3 MHz to 0.001 dB with steps of 0.1 and 0.05 ns.

The ``model`` bench (``benches/model.tcl``) fits the parameters at the corner that signoff
sets, on the extracted core and the feedback network's schematic, with the sources of the
plain decks (``benches/sources.inc``). It runs one ngspice at a time:

- c1 and c2 come from an ac run of orgel_feedback alone at 1 MHz (``model_network.sp``),
  INN held on the reference, as the current into INN from IN and from OUT. IPR takes one
  2.5 uA unit, as in the feedback bench.
- vref, the offsets and the noise come from ``model_small.sp``: offset_0 to offset_31 are
  OUT minus vref at each code, from DC sweeps of the two low bits with the upper three
  moved by alter and no reset, so that every code is read on one die.
- r comes from the closed-loop ac run from IN in the same deck, swept from 10 Hz: the
  -3 dB point below 1 MHz is the network's corner f, and r = 1 / (2 pi f c2). MID's
  capacitors shape the transistors' corner too, so r (11.2 Mohm at tt) is not the
  feedback bench's small-signal R (8.0 Mohm, design run of the feedback bench at tt). In
  a design run of the closed loop from 100 Hz at tt, the transistors' gain peaked 1.7 dB
  above the in-band gain near 60 kHz and fell at 20 dB a decade below, on an asymptote
  that meets the in-band gain at 26.5 kHz. The model's single corner sits on their -3 dB
  point and carries no peaking, which lies two decades below the ultrasound band.
- a0, beta and the poles come from a loop run by Tian's method at OUT (``model_loop.sp``,
  the loop bench's deck with its vectors written out). a0 is V(OUTA) / V(INN) at 1 kHz,
  beta is V(INN) / V(OUT) at 1 MHz, and cin = c2 / beta - c1 - c2. p1 and p2 are fitted by
  Gauss-Newton to ln \|T\| and the phase of T from 500 kHz to 60 MHz with the low-frequency
  gain held at a0 beta (``benches/measure/loopfit.tcl``). The largest misfit is 0.04 to
  0.05 (in ln \|T\| or radians), and the model's crossover and margin lie within 0.6 MHz
  and 0.5 degrees of the transistors'.
- noise_density is the density at the amplifier's input that gives the .noise run's
  output noise over 100 kHz to 20 MHz through the model's own noise gain,
  T / (beta (1 + T)), integrated numerically.
- a2 and a3 sit on the open-loop output stage. The bench takes the closed-loop terms
  2 H2 / A^2 and 4 H3 / A^3 of a 1 MHz tone of 0.2 Vpp on transistors, each signed by its
  harmonic's phase, then runs the model's own 0.2 Vpp tone and scales each open-loop term
  by the ratio of the transistors' closed-loop term to the model's, until both agree
  within 1%. Eight model runs at most are allowed, and the bench prints how many it
  took.
- slew_rise and slew_fall reproduce the step bench. The bench bisects each limit on the
  model's own 0.5 V step until its 20 to 80% figure lies within 0.5% of the transistors'.
  The tanh makes the limit lie well above that figure (56.6 against 40.6 V/us rising at
  tt).
- swing_low and swing_high come from the BLANK run's transient, which continues after its
  release reading with 200 ns at 0.9 V below and above the reference at the source,
  averaged over the last 20 ns of each. The bench fails if OUT stops less than 50 mV short of what the gain asks for.

It then runs the model against the transistors:

- ``thd_error_db`` and ``thd_error_3mhz_db`` are the model's THD (noise off) minus the
  transistors' at 0.4 Vpp, at 1 MHz over the last 4 us of 8 us and at 3 MHz over the last
  2 us of 3 us. Both read harmonics 2 to 5 with the same fit over whole frames of 1 us and
  a cubic trend (``benches/measure/waveform.tcl``), the 3 MHz tone making three periods a
  frame.
- ``gain`` is the model's own gain at 1 MHz from its 0.4 Vpp tone.
- ``rest_dc_mv`` is the mean of the model's OUT under the same tone centred 0.15 V above
  vref, minus its mean with the tone on vref.
- ``step_small_error_pct`` compares the 20 to 80% slopes of 0.3 V output steps (input
  steps of 0.15 V at 600 and 700 ns in the step run), model over transistors minus 1, and
  keeps the edge with the larger error, with its sign.

Design runs of ``signoff sim signoff/orgel_trim.toml model --corner C`` on the working
tree after commit abe0cc5 with the model of commit 1e76fd9, extracted core and the
feedback network's schematic, the four corners at once on an otherwise busy machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v14_0c
     - ss_1v14_85c
     - ff_1v26_85c
   * - thd_error_db (within 3 dB)
     - -0.42 dB
     - -0.05 dB
     - -0.96 dB
     - +0.07 dB
   * - thd_error_3mhz_db (within 3 dB)
     - +0.21 dB
     - -0.16 dB
     - -1.50 dB
     - +0.53 dB
   * - THD at 3 MHz, model and transistors
     - -60.20, -60.40 dBc
     - -60.86, -60.70 dBc
     - -59.09, -57.59 dBc
     - -58.27, -58.81 dBc
   * - rest_dc_mv (within 1 mV)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - step_small_error_pct (within 10%)
     - +3.1%
     - +4.1%
     - +3.5%
     - +2.3%
   * - 0.3 V step rising and falling, transistors
     - 28.9, 29.8 V/us
     - 26.3, 26.3 V/us
     - 22.4, 22.5 V/us
     - 29.6, 31.3 V/us
   * - gain, model and transistors (-2.04 to -1.96)
     - -1.9890, -1.9873
     - -1.9879, -1.9872
     - -1.9903, -1.9872
     - -2.0060, -1.9988
   * - c1, c2, cin
     - 1.499, 0.748, 0.181 pF
     - 1.648, 0.823, 0.184 pF
     - 1.649, 0.822, 0.182 pF
     - 1.353, 0.669, 0.188 pF
   * - corner, r
     - 19.1 kHz, 11.2 Mohm
     - 10.4 kHz, 18.7 Mohm
     - 27.4 kHz, 7.1 Mohm
     - 57.5 kHz, 4.1 Mohm
   * - a0, p1, p2
     - 463.8, 219 kHz, 103.7 MHz
     - 503.6, 188 kHz, 129.3 MHz
     - 407.0, 190 kHz, 100.7 MHz
     - 397.2, 258 kHz, 84.6 MHz
   * - crossover and margin, model and transistors
     - 30.1 / 29.5 MHz, 74.2 / 74.4 deg
     - 28.6 / 28.1 MHz, 77.9 / 77.9 deg
     - 23.3 / 22.9 MHz, 77.4 / 77.0 deg
     - 29.3 / 28.8 MHz, 71.4 / 71.5 deg
   * - slew_rise, slew_fall (step bench's figure)
     - 56.6, 77.1 V/us (40.6, 45.5)
     - 51.8, 63.6 V/us (36.9, 39.9)
     - 51.6, 63.8 V/us (32.9, 35.1)
     - 58.9, 89.9 V/us (42.1, 48.6)
   * - a2, a3 on the output stage
     - 0.0509 1/V, -0.0525 1/V^2
     - 0.0443, -0.0570
     - 0.0447, -0.0524
     - 0.0522, +0.2557
   * - noise_density at the amplifier's input
     - 12.04 nV/rtHz
     - 11.17 nV/rtHz
     - 14.48 nV/rtHz
     - 14.86 nV/rtHz
   * - run time
     - 187 s
     - 194 s
     - 175 s
     - 186 s

Both tones on transistors are short, so the bench stays near 3 minutes at every corner
(ss_1v14_85c was timed at 175 s before the bench went into CI). The DC level of OUT
still moves after a tone starts (up by 3.4 mV in the first 2 us and back within 15 us),
and a plain DFT over windows of one to four periods in the first 8 us gave -62.3 to
-67.9 dBc. The measure therefore fits the harmonics of the last whole frames together
with a cubic trend in time. On one 30 us tone at tt (the tone bench's deck with its
samples written out, a design run), it gave -69.23 dBc over 4 to 8 us and -69.13 dBc over
20 to 30 us. The tone bench gave -69.10 dBc by ngspice's fourier, so the short tone reads
0.13 dB low.

``tests/faults/c1_one_unit_short.patch`` leaves out C1B, so C1 at INN is one unit. In a
patched copy of the tree after commit abe0cc5 with the model of 1e76fd9, after ``make
netlists``, the model bench at tt gave a model gain of -0.9962 V/V, so ``model_gain``
and ``model_gain_typical`` fail, while thd_error_db (-0.35 dB), thd_error_3mhz_db (-0.77 dB), rest_dc_mv (0) and
step_small_error_pct (-3.7%) stayed within their limits. The fault names
``model_gain_typical``, the same figure at tt alone, because signoff reruns a fault's row
at every corner of that row, and the model bench is among the longest of CI.

``make sndr`` sweeps the model at 1 MHz and at 3 MHz from 10 mVpp to 1 Vpp at OUT with
the parameters of a fresh model bench at tt (``model/sndr.tcl``,
``doc/datasheet_sndr.png``). The input for each amplitude is the asked amplitude over 2
c1 / c2. SNDR takes the noise and distortion of every bin from 100 kHz to 20 MHz but the
tone's, from 20 us with the noise on (seed 1), sampled every 0.5 ns. THD comes from a
second run with the noise off, because the noise in the harmonics' bins hides the
distortion of a small tone. Figures from the model, run of ``make sndr`` on commit
12959db (13.5 minutes):

.. list-table::
   :header-rows: 1

   * - Output
     - SNDR at 1 MHz
     - THD at 1 MHz
     - SNDR at 3 MHz
     - THD at 3 MHz
   * - 10 mVpp
     - 26.4 dB
     - -101.9 dBc
     - 26.4 dB
     - -92.4 dBc
   * - 0.1 Vpp
     - 46.4 dB
     - -81.8 dBc
     - 46.5 dB
     - -72.4 dBc
   * - 0.4 Vpp
     - 58.2 dB
     - -69.6 dBc
     - 56.6 dB (highest)
     - -60.2 dBc
   * - 0.7 Vpp
     - 60.9 dB (highest)
     - -64.3 dBc
     - 54.6 dB
     - -54.9 dBc
   * - 0.9 Vpp
     - 44.8 dB
     - -51.9 dBc
     - 48.6 dB
     - -49.1 dBc
   * - 1.0 Vpp
     - 25.5 dB
     - -26.4 dBc
     - 23.1 dB
     - -23.4 dBc

Below 0.4 Vpp the output noise of 168 uVrms sets SNDR at both frequencies. At 3 MHz the
distortion grows about 9.5 dB over 1 MHz, because the loop gain at the harmonics falls,
and it sets SNDR above 0.4 Vpp. Above 0.8 Vpp OUT reaches swing_low. The record starts
four r c2 (34 us at tt) after the tone, because a tone switched on at zero phase leaves
a step on the network's corner. With the record at 1 us, that step held SNDR near 48 dB
from 0.2 Vpp up in a first run of the sweep.

Failures met while building the model and its bench:

- .noise after a ``save`` of node voltages kept nothing ("no data saved for Noise
  analysis"). The small-signal deck saves all before .noise.
- ngspice's notes on stderr (dynamic gmin stepping) landed inside a printed line, and an
  offset went unread. The bench writes stdout and stderr to files of their own and scans
  both for errors.
- Icarus 13 has neither associative arrays nor output arguments of functions. The model
  keeps its names in a fixed table and parses numbers in a task.
- Verilator could not prove the model's variable step non-zero (ZERODLY). The lint lines
  take ``--no-sched-zero-delay``, and the model refuses a step under 1 ps or off the 1 ps
  grid.
- The first swing run drove the source 0.4 V each way, and under the C1 fault (gain -1)
  OUT never clipped, so the bench read 0.848 V as swing_high. The overdrive is now 0.9 V,
  and the bench checks that OUT clipped.
- The first model was one pole at the IN-to-OUT bandwidth (47 MHz at tt) with a static
  polynomial and a gain from IN to OUT. It passed IN's DC level to OUT (with IN at 0.6 V
  it rested at 0.16 V and clipped, THD -19.8 dBc), gave -69.7 dBc at 3 MHz against the
  transistors' -60.4 dBc, and rose at 34 V/us on a 0.3 V step against 29 V/us. The loop
  above replaces it.
- The loop's first slew was a hard limit on each step's change of x1 (the first attempt
  at model_step_small). Fitted on the 0.5 V step, it let the 0.3 V step rise at 32.2 V/us
  against the transistors' 28.9 V/us at tt, +11.4% against the 10% limit, because the
  pair leaves its linear range gradually and the transistors slow down well before the
  limit. The second attempt passes the change through tanh, as the pair's current does,
  which gives +3.1% at tt and +2.3% to +4.1% at the other corners (design runs above).
- The first parameter fit gave the slew test a 0.5 V step of OUT, whose top rate stayed
  near 37 V/us against 40 because the pair's input shrinks as OUT follows. The test now
  drives OUT from rail to rail with a linear output stage, whose slope would otherwise
  scale the rate.
- The first clamp of x1 held it within the output's own swing, so a3 pulled the clipped
  OUT 8 mV inside swing_low. x1 may now reach twice the swing, and the output stage clips.

Trim register
-------------

``rtl/orgel_trim_ctrl.sv`` holds a 5-bit shift register and the 5-bit CODE. At a rising
SCLK edge it shifts SDI in, MSB first, or, with SLOAD high, copies the shift register into
CODE without shifting. RST_N sets the shift register and CODE to 10000 at once, so SDO
reads 1 in reset and a load with nothing shifted after a reset leaves CODE at mid-scale.
SDO is the shift register's MSB.

Flow
~~~~

``flow/run.tcl`` takes the register through the kit's stock OpenROAD flow (ORFS,
platform ihp-sg13g2, ``flow/config.mk``) to ``finish`` and reads the final timing report
and the detailed router's report and log. It is the ``flow`` bench, and ``make register``
runs the same script into ``build/flow`` for the register bench. The SDC
(``flow/orgel_trim_ctrl.sdc``) sets SCLK to 20 ns (50 MHz), a 5% derate on cell and net
delays, and the tester's port timing: SDI, SLOAD and RST_N move within 2 ns of the falling
SCLK edge, and SDO is sampled 5 ns ahead of the next rising edge. CORNERS is ``slow fast``
with the kit's 1.08 V, 125 C and 1.32 V, -40 C libraries. Choices of the configuration,
each with its reason in the file beside it:

- the tracks of Metal1 to Metal5 on the cells' 0.48 by 0.42 um grid (``flow/tracks.tcl``),
  because the platform's own tracks miss it;
- the constraints read again after the clock tree (``flow/post_cts.tcl``) with the clock
  propagated, so that repair sees the port delays against the built tree;
- fill cells only, no decap cells, in the fill;
- a clock-tree cluster of 8, the fanout that the kit's Liberty allows.

After ``finish`` the script asks ORFS for ``6_final.cdl``, which OpenROAD's ``write_cdl``
writes from the final database with the kit's standard-cell CDL (``CDL_FILE`` in
``flow/config.mk``). The script fails if that file is missing or empty, and copies it to
``orgel_trim_ctrl.cdl`` in the work folder for the register bench.

Figures of a design run (``tclsh flow/run.tcl -work build/flow.register -cores 3`` on
the working tree after commit 6831c04, 50 s, and the same figures from ``make register``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - setup_slack_ns
     - 0 or more
     - 7.01 ns (slow corner, SLOAD to CODE[1])
   * - hold_slack_ns
     - 0 or more
     - 0.13 ns (fast corner, shift[4] to CODE[4])
   * - drc_violations
     - 0
     - 0
   * - cells
     -
     - 38 (10 flip-flops, 8 multiplexers, 14 buffers, 6 gates), fill and taps not counted

The flow's ``make lvs`` fails as installed and is not run. The routed netlist is not
compared with the RTL by a formal check. The register bench below runs it on transistors.

Register on the DAC
~~~~~~~~~~~~~~~~~~~

The ``register`` bench (``benches/register.tcl``, ``benches/register_deck.sp``) includes
the CDL netlist that OpenROAD wrote for the routed register
(``build/flow/orgel_trim_ctrl.cdl``, copied into the run folder) as written, with the
kit's standard-cell SPICE models, and puts it in front of orgel_trim with 20 fF of
estimated wire on each code line. ngspice reads OpenROAD's CDL unchanged: without fill
cells it has no ``/`` before the master name, no ``$`` parameters and no ``.PININFO``
lines, and escaped names such as ``shift\[3\]`` parse. The bench joins the register's
ports in the order of the netlist's own ``.SUBCKT`` line (alphabetical, across a ``+``
line), and first checks that every cell used has the same pins in the kit's CDL and in
its SPICE library, because a swapped order would otherwise pass unseen. The amplifier starts from its
operating point with the register unpowered, its code lines low, and IN at the reference.
The register's own supply ramps from 0.1 to 1.1 us with RST_N low. The tester's drivers have 1 ns edges behind 50 ohm and
move every input half a period ahead of the rising SCLK edge, at 50 MHz. The sequence
loads 00000, then 00001, 00010, 00100, 01000 and 10000, shifts 01111 with SLOAD low,
loads it, pulls RST_N low, releases it, and loads 01111 again. Each reading averages
V(INN) - V(INP) over the last 200 ns of 600 ns after a word's last edge. The transient
uses the trapezoidal method, for the reason given at the end of this section.

- The step is the sum of the five single-bit moves from 00000 divided by 31.
- code_error_steps is the largest distance, in steps, of each single-bit word and of
  01111 from 1, 2, 4, 8, 16 and 15 steps above 00000. Two crossed bits give an error of
  at least one step.
- shift_move_steps is the largest distance from the 10000 reading while 01111 is shifted
  in.
- reset_error_steps is the larger distance of the power-up and reset readings from the
  10000 reading, and reload_error_steps the distance of the reload from the first 01111.

Design runs of ``signoff sim signoff/orgel_trim.toml register --corner C`` on the working
tree after commit 6831c04 with the CDL netlist, extracted core and the feedback network's
schematic, three corners at a time:

.. list-table::
   :header-rows: 1

   * - Corner
     - step
     - code_error_steps (0.5 max)
     - shift_move_steps (0.1 max)
     - reset_error_steps (0.1 max)
     - reload_error_steps (0.1 max)
     - transient
   * - tt
     - 0.7878 mV
     - 0.0376
     - 0.0041
     - 0.013
     - 0.0099
     - 150 s
   * - ss_1v14_0c
     - 0.7775 mV
     - 0.0395
     - 0.0013
     - 0.0049
     - 0.0041
     - 187 s
   * - ss_1v14_85c
     - 0.7916 mV
     - 0.0277
     - 0.0082
     - 0.0207
     - 0.0157
     - 171 s
   * - ff_1v26_85c
     - 0.7928 mV
     - 0.0428
     - 0.0211
     - 0.0419
     - 0.0191
     - 189 s

Failures met while building the flow and the register bench:

- ngspice stopped with "Timestep too small" at ff_1v26_85c, 8.26 us into the run, on a
  node inside CODE[0]'s flip-flop between two transistors in series that were both off,
  0.3 ns into an input edge. Design runs of the deck, one ngspice each, with changes on
  top of the header's gear method: at ff_1v26_85c 0.1 fF from every node to ground
  (``cshunt=1e-16``) and a largest step of 1.5 ns ran through, and ``maxord=2``,
  ``gmin=1e-15`` and ``itl4=100`` stopped at the same point; at ss_1v14_0c the shunt
  stopped at 5.50 us on code line T2, 1 fF at 5.41 us, the shunt with a 1 ns step at 4.71
  us on T0, and ``itl4=100`` ran through, as had the plain deck. Each stop lay inside an
  input edge, and which change helped varied with the corner. The trapezoidal method ran
  through at all four corners without the shunt (and at ss_1v14_0c with it), and the
  bench now takes it. Its figures equal to the last digit printed those of the gear runs
  that finished (the plain deck at tt, ss_1v14_0c and ss_1v14_85c, and at ff_1v26_85c
  with a 1 ns step), and a run took 122 s instead of 160 to 200 s. An earlier version of
  the bench ran the transient again with a smaller step after such a stop; signoff counts
  any ngspice error as a void run, and so does the bench now.

Modes
-----

BLANK and PD were designed on the schematic of every cell (design runs with
``--schematic`` on commits 3a84c3b to f6a021c) before the new devices were drawn. The
figures below are from those runs unless they name their own. The CI figures on the
extracted core are in the README.

BLANK in the feedback network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While BLANK is high, SB1 (INN to OUT) and SB2 (MID to OUT) close, MSX1 ties X1 to MID, and
MSX2M and MSX2O tie X2 to MID and OUT. SB1 and SB2 are single NMOS devices with their gates
on BLANK and their bulk on VSS. INN, MID and OUT rest near 0.45 V, so a gate at VDD turns
them on at every corner, and in normal operation no gate or well on INN or MID sits at VDD.

The first switches were complementary, with half-size dummies of both types on INN and MID
that took back the release charge. The PMOS halves' n-wells and the NMOS dummies' gates
(BLANK_N) rested at VDD on INN and MID and cost about 2 dB of PSRR (see PSRR). Fix: the PMOS
halves and the four dummies were removed. The release step that they cancelled now reaches
OUT, 1 mV for every 0.75 fC left on INN, so SB1 is sized between its on-resistance at
ss_1v14_0c and its charge at ff_1v26_85c. At ss_1v14_0c the PMOS half added nothing to the
on-resistance near 0.45 V (2891 against 2895 ohm with the NMOS half alone), but with OUT
0.3 V above INN it doubled the current (49.3 against 25.5 uA). Both figures come from
``benches/sb_on.sp`` below, run on a copy of the first switch's netlist. SB1 keeps the NMOS half's w=2u l=0.13u, and SB2 a quarter of
that, since it carries the current of C1C and C1D, a quarter of the burst's.

We tried three widths of SB1, with SB2 at a quarter, in copies of the feedback network's
netlist and a copy of the overload bench's burst with code 10000 that also saves INN, MID
and G2 (design runs, ``signoff sim`` on the working tree after commit d1c1a69, extracted
core with the feedback network's schematic). OUT is given against its rest:

.. list-table::
   :header-rows: 1

   * - SB1
     - INN in the burst, ss_1v14_0c (mV)
     - OUT 10 us after BLANK falls, ss_1v14_0c (mV)
     - OUT 0.5 us after BLANK falls, ff_1v26_85c (mV)
   * - w=1.5u
     - -55 to +186
     - 3.71
     - 1.86
   * - w=2u
     - -37 to +100
     - 1.16
     - 2.47
   * - w=3u
     - -18 to +39
     - 1.10
     - 3.70
   * - complementary, w=2u
     - -35 to +62
     - -0.16
     - 0.09

- At 1.5u OUT swung from 0.27 to 0.95 V in the burst at ss_1v14_0c, G2 was left 20 mV
  above its rest when BLANK fell (6 mV below it at 2u), and OUT drifted to 3.7 mV off in
  the next 10 us.
- At 3u the charge gives 3.7 mV at ff_1v26_85c, too close to the 4 mV of
  overload_blank_error.

``benches/sb_on.sp`` holds orgel_feedback alone with BLANK high, INN and IN at 0.45 V, and
reads SB1's on-resistance from a sweep of OUT and SB2's from a test current into MID. It
also reads SB1's current with OUT 0.3 V above INN, the way that the loop drives it when the
burst pulls INN down. It is not a CI bench. It runs through a configuration under build/
that includes ``signoff/orgel_trim.toml`` and names the deck, as ``make crossings`` does
(design runs on commit 96533d7):

.. list-table::
   :header-rows: 1

   * - Corner
     - SB1 (ohm)
     - SB1 at 0.3 V (uA)
     - SB2 (ohm)
   * - tt
     - 1268
     - 83.5
     - 4924
   * - ss_1v14_0c
     - 2895
     - 25.5
     - 13017
   * - ss_1v14_85c
     - 2348
     - 38.0
     - 9908
   * - ff_1v26_85c
     - 794
     - 185
     - 2831

At ss_1v14_0c SB1 carries less than the 38 uA of C1A and C1B with INN at its rest, so
INN dips by up to 37 mV in the burst until the switch passes it. The rows of BLANK and the
wake, before (design runs on commit d1c1a69) and after the change (design runs on commit
96533d7), both on the extracted core with the feedback network's schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_1v14_0c
     - ss_1v14_85c
     - ff_1v26_85c
   * - overload_blank_error (mV), before
     - 0.261
     - 0.249
     - 0.262
     - 0.584
   * - overload_blank_error (mV), after
     - 2.289
     - 1.933
     - 1.661
     - 2.513
   * - wake_error (mV), before
     - 0.300
     - 0.565
     - 0.569
     - 0.559
   * - wake_error (mV), after
     - 2.320
     - 2.258
     - 2.085
     - 2.076
   * - phase_margin_blank (deg), before
     - 62.24
     - 68.90
     - 66.54
     - 60.61
   * - phase_margin_blank (deg), after
     - 62.24
     - 68.95
     - 66.51
     - 60.47

Both errors are now the release step, which the pseudo-resistor removes with R C2 over
3 to 8 us, and both stay below 2.6 mV against their limits of 4 mV. The rows of normal
operation barely moved in the same runs (worst corner, before and after):

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - pseudo_resistor_ig_r (mV)
     - ff_1v26_85c
     - 0.2282
     - 0.2282
   * - gain
     - ss_1v14_85c
     - -1.9866
     - -1.9866
   * - thd (dBc)
     - ss_1v14_85c
     - -67.09
     - -67.11
   * - phase_margin (deg)
     - ff_1v26_85c
     - 71.36
     - 71.34
   * - output_noise (uVrms)
     - ff_1v26_85c
     - 215.3
     - 214.9
   * - closed_loop_bw (MHz)
     - ss_1v14_85c
     - 29.95
     - 30.02

At tt the gain is -1.9871 and the THD -68.97 dBc before and -68.99 dBc after.

- Loop in BLANK. With SB1 closed the feedback factor is 1 and OUT carries 5 to 6 pF. With
  the extra capacitor cut to 75 fF the loop crossed over at 51 MHz with 39 deg at tt and
  55 MHz with 38 deg at ff_1v26_85c (loop_blank). Fix: CB, 2.0 pF switched by MBS to the
  junction of MZ and Cc. The crossover is then 18 to 27 MHz with 62.7 to 70.7 deg.
- G2 pumped by the burst. With X1 and X2 tied to OUT, G2 was 13.9 mV above its rest when
  BLANK fell at ss_1v14_0c, and OUT was 1.19 mV off 9 us after the release. G2 follows
  MID and OUT through CG2M and CG2O, so with X2 held at OUT the follower saw half the SB2
  drop and rectified it. Fix: X2 tied to both MID and OUT, X1 to MID.
- NSINK pull-down. MNPD takes the shortest channel, because the longer NMOS of the kit
  have lower thresholds and leak more. It still leaks about 0.2 nA at ff_1v26_85c, which
  raises R by 1.2% (pr_ig_r 0.2199 against 0.2173 mV).

PD in the bias and the DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~

In PD, MNR and MFILTER open and the loads of NBIAS and PLINE are cut (drain switches MSP
and MSI under the MN2 mirror and MNI, both steering switches of every DAC unit through
two NOR2 a bit). PBIAS, IPR and PREF go to VDD and CASCODE_GATE, REPLICA_A, REPLICA_B and
NSINK to VSS. The VDD pin takes 8.7 nA at tt and 0.27 uA at ff_1v26_85c in PD (wake).

- PLINE not held. The gate current of the 31 units rises in PD, when their drains float up
  to VDD (17.5 pA each against 8 pA in operation at tt), and moved PLINE by 9.5 mV at tt
  and 23 mV at ff_1v26_85c in 100 us. MFILTER's 7 us could not remove that before BLANK
  fell. Fix: MREFRESH shorts MFILTER from the fall of PD until a timer (MWAKECAP charged
  at the current of MCASBIAS) crosses the threshold of a NOR2, 1.0 to 1.35 us later, while
  BLANK is still high. A first size (1u/1u switch, 8u/8u capacitor) gave 0.5 us and left
  8.8 mV. The refresh also runs at power-up, where the unit current now settles in 36.5 us
  instead of 67.4 us (powerup, tt).
- Dummies against the hold. Half-size dummies of MNR and MFILTER with their gates on PD
  leaked onto the held lines in PD (NBIAS up 68 mV at ff_1v26_85c, PLINE -16.8 mV at the
  wake). Fix: no dummies. The charge that a series switch leaves when it opens comes back
  when it closes.
- NBIAS still droops by 36 to 80 mV in 100 us of PD through the gate current of MNC, MN2
  and MNI. MNR brings it back in 0.2 to 0.33 us at tt, far inside the 2 us hold. In the CI
  run on f610ebe the wake bench prints NBIAS within 0.07 mV and PLINE within 2.42 mV
  (ss_1v14_85c) of their levels when BLANK falls, at every corner (m17).
  That time constant puts the filter's corner near 0.5 MHz, above both figures of the
  review's finding, and the schematic's note now gives the measured time constant.

Wake
~~~~

- G2 above its rest after PD. With BLANK and PD on transistors, wake_error was 12.6 mV at
  tt. In PD the followers' sinks are off and the network falls to VSS, where G2 cannot
  follow X2 below its junctions. When the core wakes, CG2M and CG2O lift G2 with MID and
  OUT to 0.40 V against its rest of 0.23 V, and the 14 nA sink needs about 6 us to bring it
  down across its 0.5 pF, so G2 was still 0.12 V high when BLANK fell and its recovery
  moved MID and OUT. Fix: while BLANK is high, MF2B and MS2B add eight times MF2 and MS2 at
  the same current density, so G2 settles at its own rest. wake_error is then 0.32 mV at
  tt and 0.57 mV at worst (ss_1v14_0c), and overload_blank_error fell from 0.42 to 0.27 mV
  at tt. G1 has no large capacitor and comes back within 1.5 us on its own.

PSRR
~~~~

The stretch row psrr fell from 40.6 to 38.6 dB at tt when BLANK's first switches were added
(38.16 dB at ss_1v14_0c in make check on 0a7bd13, against 39.98 dB in make check on ca554e0
before them). Design runs of the psrr bench at tt on the schematic, with devices deleted
from the netlist of orgel_feedback, found the cause: 39.6 dB without the PMOS halves of SB1
and SB2 and their dummies, 40.7 dB without any mode device of the feedback network. The
PMOS halves hung INN and MID on their n-wells at VDD, and the NMOS dummies, whose gates sat
on BLANK_N at VDD in normal operation, coupled their channels to VDD. Fix: SB1 and SB2 are single NMOS devices
and the dummies are gone (see BLANK in the feedback network). On the extracted core with
the feedback network's schematic (design runs on commits d1c1a69 and 96533d7):

.. list-table::
   :header-rows: 1

   * - psrr (dB)
     - tt
     - ss_1v14_0c
     - ss_1v14_85c
     - ff_1v26_85c
   * - complementary switches
     - 38.55
     - 38.16
     - 38.75
     - 38.29
   * - NMOS switches
     - 40.57
     - 39.94
     - 40.67
     - 40.46

The row still misses at ss_1v14_0c by 0.07 dB, where it missed by 0.02 dB before BLANK was
added. To find the next path, we put chosen devices on a second supply that carries no AC,
in copies of the core's and the feedback network's schematic netlists and of the psrr
bench (design runs with ``--schematic`` on the circuit of commit 96533d7). The copy reads
as the bench does with nothing moved (39.93 dB at ss_1v14_0c):

.. list-table::
   :header-rows: 1

   * - On the quiet supply
     - tt
     - ss_1v14_0c
     - ss_1v14_85c
     - ff_1v26_85c
   * - nothing
     - 40.62
     - 39.93
     - 40.72
     - 40.53
   * - gate of MZ (orgel_comp)
     - 41.26
     - 40.25
     - 41.09
     - 41.52
   * - every device of orgel_feedback
     - 40.76
     - 40.04
     - 40.86
     - 40.67
   * - drains of the followers MF1 and MF2
     - 40.71
     - 40.00
     - 40.81
     - 40.63
   * - MPD and MPS (the sections' sink bias)
     - 40.67
     - 39.98
     - 40.77
     - 40.58

The next path is the nulling resistor MZ, whose gate is tied to VDD and whose channel
joins OUT1 to the Miller capacitor. The gate inverters of BLANK_N (XINVB in orgel_comp and
in orgel_feedback, with MB2D) move the row by under 0.01 dB. The bias, the stages and the
DAC can't be judged this way, because their supply paths cancel one another (16.2 dB with
stage 1 alone on the quiet supply at ss_1v14_0c). MZ belongs to the drawn core and sets
the loop's zero, so it stays, and the row is listed in ``signoff/pending``.

Drawn mode devices
~~~~~~~~~~~~~~~~~~

Met while drawing the new devices of the core, each found by ``signoff run
signoff/orgel_core.toml --only drc,lvs`` or ``signoff extract`` and mended before the
layout of commit 1d78205:

- M2.b and M1.d at the 0.13 um switches MBS and MBO. The gate via's Metal2 pad sat
  0.055 um from the drain and source strips, and the lower pad had 0.08 um2 of Metal1.
  Fix: for gates under 0.3 um, ``core::row`` raises the gate via by 0.35 um and grows the
  lower pad. Rows with longer gates are unchanged.
- NW.f and pSD.b in the bias block's PD row. Its substrate tie started 0.46 um from the
  kit inverter's n-well. Fix: the tie starts inside the row, and the inverter's VSS rail
  is drawn over to it.
- M2.d and M3.d (minimum area) on the via stacks of the ten NOR2 inputs, on single-finger
  strips that carry no other metal (MWAKECHARGE, MWAKERESET, MPDREF) and on the PD
  inverter's VSS stack. Fix: larger pads, and no source via on MWAKECHARGE and
  MWAKERESET.
- BLANK into MID. The first cut ran the BLANK gate line 0.43 um from MZ's MID strap,
  1.4 fF in the extraction. Fix: MZ moved up 1 um, 0.5 fF.
- CB refused by the generator, whose cap_cmim stops at 30 um by default. Fix: CB is drawn
  with ``wmax`` and ``lmax`` set to its side.

Benches and model
~~~~~~~~~~~~~~~~~

- The overload bench first ran at a 1 ns step throughout (135 s at ss_1v14_0c for its
  three runs). A 5 ns step gives the same figures within 1 uV at tt in 42 s, and is kept.
- ``$isunknown({BLANK, PD})`` in the model returned true for two known bits in Icarus,
  so OUT was NaN from the first step. The model tests caught it. Each bit is now tested
  on its own.
- The logic testbench's planted register with crossed low bits now fails 22 checks of OUT
  instead of 19, since code 00101 is loaded before the power-down and checked after the
  wake.
- The trim test compares the trim bench's printed offset with a fresh reading of the same
  deck to 10 nV. With the mode buffers in the deck the two differed by 16 nV, because the
  bench sets the supply by alter before its first reading and the test's reader did not.
  The test's reader now starts as the bench's does, and the two agree again.

CI cost
-------

``make check`` runs every bench at each corner of its rows, twenty mismatch samples where
a row asks for them, and the benches of the planted faults once more. We cut the cost of a
run without touching a row, limit, corner, sample or fault. Every figure below is from
design runs on the extracted core (``signoff sim -j 1 signoff/orgel_trim.toml BENCH
--corner C --samples 0``, one folder a run), on the working tree at commit d1c1a69
(before) and after each change (after). A change was kept only where no figure at
ss_1v14_85c or ff_1v26_85c moved by more than 0.5% of its row's limit.

Larger steps
~~~~~~~~~~~~

Several benches ran at a largest time step well below what their figures need.

.. list-table::
   :header-rows: 1

   * - Bench, largest step
     - Figure
     - ss_1v14_85c before, after
     - ff_1v26_85c before, after
   * - tone, 0.5 ns to 1 ns
     - thd_dbc
     - -67.0912, -67.0903 dBc
     - -67.5356, -67.5349 dBc
   * -
     - gain
     - -1.986558, -1.986559
     - -1.996129, -1.996134
   * -
     - dc_shift_mv
     - 0.0801, 0.0838 mV
     - 0.0026, 0.0055 mV
   * -
     - dc_settle_mv
     - -0.2421, -0.2455 mV
     - -0.4699, -0.4741 mV
   * - step, 0.1 ns to 0.2 ns
     - sr_rise_vus
     - 32.528, 32.528 V/us
     - 41.536, 41.539 V/us
   * -
     - sr_fall_vus
     - 34.683, 34.687 V/us
     - 48.050, 48.057 V/us
   * - powerup, 50 ns to 100 ns
     - out_settle_us
     - 51.536, 51.533 us
     - 23.934, 23.934 us
   * -
     - unit_ratio
     - 0.9999979, 0.9999979
     - 0.9999990, 0.9999990
   * - overload, 5 ns to 10 ns in the two BLANK runs
     - blank_error_mv
     - 0.26196, 0.26303 mV
     - 0.58389, 0.58348 mV
   * - wake, 0.2 us to 0.5 us
     - wake_error_mv
     - 0.5691, 0.5737 mV
     - 0.5588, 0.5658 mV
   * -
     - pd_supply_ua
     - 0.014458, 0.014457 uA
     - 0.25778, 0.25778 uA
   * - register, 2 ns to 20 ns between edges
     - code_error_steps
     - 0.0253, 0.0254
     - 0.0349, 0.0349
   * -
     - shift_move_steps
     - 0.0079, 0.0079
     - 0.0193, 0.0193
   * -
     - reset_error_steps
     - 0.0201, 0.0201
     - 0.0402, 0.0402
   * -
     - reload_error_steps
     - 0.0153, 0.0153
     - 0.0203, 0.0203

The register's run is mostly the steps of a few tens of picoseconds that the flip-flops
take at each tester edge, so the longer step between edges saves less there than
elsewhere. Its readings moved by 0.3 uV at most. A 20 ns step saved 9% against 5 ns in
two runs side by side, but it stopped at ss_1v14_0c in the first CI run of it (see the
failures below), and the bench now takes 10 ns. At 10 ns all four corners ran through in
design runs on commit 6a9b59f, with code_error_steps 0.0338, 0.0328, 0.0254 and 0.0347 at
tt, ss_1v14_0c, ss_1v14_85c and ff_1v26_85c (0.0337, 0.0328, 0.0253 and 0.0349 at
2 ns in the CI run on d1c1a69), and the other three figures within 0.0001 steps of it.

The overload bench's run without BLANK now ends 0.1 us after it reads OUT, 5 us after the
burst, instead of running on to the end of the other runs' 20 us window. It keeps its 5 ns
step, and free_error_mv is unchanged (84.1349 and 213.8984 mV). Its two BLANK runs later
went from 10 ns to 20 ns, with the NMOS switches of commit 96533d7 in place:
blank_error_mv 1.6608 to 1.6619 mV at ss_1v14_85c and 2.5136 to 2.5125 mV at ff_1v26_85c,
35 s and 33 s a run against 45 s (design runs on commit 6a9b59f with the 20 ns step).

Model bench
~~~~~~~~~~~

- The three tones on transistors (0.2 Vpp and 0.4 Vpp at 1 MHz, 0.4 Vpp at 3 MHz) run in
  one ngspice process, each set by alter of the input source, so the netlist is read once.
  The samples stay on the 0.5 ns grid. The largest step is 3 ns at 1 MHz and 1 ns at
  3 MHz instead of 0.5 ns.
- The 32 offsets come from eight DC sweeps of VT1 and VT0, one for each setting of the upper
  three bits, instead of 32 operating points. Only the first point of a sweep is a full
  operating point, and the others start from the point before.
- The BLANK run takes a 2 ns largest step instead of 1 ns, and the step run 0.15 ns
  instead of 0.1 ns.
- The run that drives OUT into both rails for swing_low and swing_high now continues the
  BLANK run at its 2 ns step, after the release reading, instead of lengthening the step
  run at 0.15 ns by 400 ns. At tt the clipped levels read 0.00957 and 1.19974 V against
  0.00956 and 1.19975 V in the step run (design run on the tree of commit 564555f against
  the CI run on 6a9b59f), and every model row gave the same figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85c before, after
     - ff_1v26_85c before, after
   * - thd_error_db
     - -0.9105, -0.9081 dB
     - -0.3906, -0.3928 dB
   * - thd_error_3mhz_db
     - -1.5528, -1.5482 dB
     - -0.2548, -0.2585 dB
   * - gain
     - -1.99017, -1.99017
     - -2.00324, -2.00324
   * - rest_dc_mv
     - 0, 0 mV
     - 0, 0 mV
   * - step_small_error_pct
     - 3.349, 3.337 %
     - 2.014, 1.993 %
   * - a2
     - 0.044783, 0.044828 1/V
     - 0.049377, 0.049438 1/V
   * - a3
     - -0.050340, -0.050499 1/V^2
     - 0.21592, 0.21544 1/V^2
   * - slew_rise, slew_fall
     - 50.894, 63.137 and 50.893, 63.139 V/us
     - 58.359, 89.764 and 58.363, 89.795 V/us
   * - release_step
     - -0.0322, -0.0324 mV
     - 0.1038, 0.1039 mV

The other fitted parameters (c1, c2, cin, r, a0, p1, p2, noise density, swing, blank
shift) are unchanged. The offsets in the parameter file moved by 2.57 uV at most (code 31,
ss_1v14_85c) and by 0.1 uV at ff_1v26_85c. OUT at rest hangs on the pseudo-resistors, so
ngspice finds its operating point only to about that level, and no row reads the offsets.

Code tables
~~~~~~~~~~~

The trimdac and logic benches read their 32 codes by the same DC sweeps. The trimdac bench
gives the same offsets within 3.8 nV at both corners (vos_min_mv -12.0946, step_max_mv
0.79284 and vos_span_mv 24.3806 at ss_1v14_85c, before and after) and within 8.4 nV on all
20 mismatch samples at tt (trim_span_mismatch 22.97998 mV and trim_step_mismatch
0.868577 mV at worst, before and after). The logic bench's offsets at tt moved by 0.2 uV
at most, and failures (0), checks (218) and reset_unknown_bits (0) are unchanged.

Every operating point of the trim and trimdac benches failed its first plain Newton run
and went on to gmin stepping, so both decks now set ``noopiter``. On the trim bench this
cut 9% to 15% in three runs made side by side with the old deck. vos_untrimmed_mv moved by
24 nV and 10 nV at the two corners, and the kept code stayed 10000 and 10001.

Solver and trim reader
~~~~~~~~~~~~~~~~~~~~~~

The transient decks (tone, overload, step, powerup, wake, supply and the model bench's
tones, step and BLANK run), the trim deck, the trimdac deck and the logic bench's deck set
``.option klu``. In two runs side by side on an idle machine, KLU took the tone bench at
ss_1v14_85c from 101.1 to 93.9 s, with the same figures to the digits printed
(dc_settle_mv -0.2441 and -0.2442 mV), and the trimdac deck at tt from 10.71 to 9.12 s,
every code within 9 nV. The decks with ``.noise`` keep the default solver, which KLU
breaks, and so does the register deck (see the failures below).

The trim procedure reads the found code and its neighbours after the search, and verifies
the kept code, so a search reads two or three codes twice. ngspice gives the same
operating point again for the same code, temperature and supply, so the ngspice reader now
answers such a repeat from its first reading (``doc/trim.rst``, test ``reader-memo``), and
a search runs 7 operating points instead of 10. The bench's re-read of code 10000 asks for
a fresh operating point, so that it still shows that the die did not change.

Faults
~~~~~~

signoff reruns a fault's row at every corner of that row. The C2 fault (two units of C2)
was caught by gain_typical on the tone bench at tt. It now names gain_ac_typical, the
small-signal gain at 1 MHz on the AC bench at tt (5.846 to 6.192 dB, the specification's
-2.04 to -1.96 V/V), which the fault takes to -0.036 dB (design run on commit 6a9b59f with
the patch applied), so it reruns a 2 s bench instead of a 100 s one. The C1 fault, which
must move a figure of the model, names model_gain_typical, the model's gain at tt alone,
and reruns the model bench once instead of at four corners. Both rows come with the change
and both are met in CI (README).

Cost
~~~~

User and system seconds of one run at ss_1v14_85c (logic at tt), before and after the
larger steps and the DC sweeps, from runs made in pairs at the same time on one machine
(KLU, the trim reader's repeats and the overload bench's 20 ns step came later and are not
in the table). Benches that were not changed keep one figure. CI runs each bench at its
rows' corners, the trim and trimdac rows' 20 samples (the trim rows at 0 and 85 C), and
each fault's row once more (c1_one_unit_short the model bench at tt, g2_boost_phase the
wake bench at four corners, c2_two_units the AC bench and sload_shifts the logic bench at
tt).

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
     - Runs in CI
   * - model
     - 221.2
     - 98.1
     - 5
   * - tone
     - 205.9
     - 103.5
     - 4
   * - register
     - 181.5
     - 142.3 at 20 ns (135 to 147 at the 10 ns that is kept, four corners run at once)
     - 4
   * - trimdac
     - 39.3
     - 12.9
     - 24
   * - trim
     - 15.7
     - 14.4
     - 40
   * - overload
     - 64.4
     - 41.7
     - 4
   * - logic
     - 47.9
     - 26.2
     - 2
   * - flow
     - 49.4
     - 49.4
     - 1
   * - step
     - 20.1
     - 11.5
     - 4
   * - powerup
     - 19.3
     - 12.3
     - 4
   * - supply
     - 11.8
     - 11.8
     - 1
   * - wake
     - 7.9
     - 7.0
     - 8
   * - loop_blank
     - 4.8
     - 4.8
     - 4
   * - loop
     - 4.5
     - 4.5
     - 4
   * - noise, ac, psrr
     - 4.2, 4.1, 4.1
     - unchanged
     - 4, 5, 4
   * - feedback
     - 1.6
     - 1.6
     - 5
   * - core (orgel_core)
     - 3.5
     - 3.5
     - 4

Weighted by the runs at these costs, the benches fell from 5841 s to 3299 s, 56% of what
they were. The faults' new rows and the later changes took the rest. Most of what is left
is the register's edges, the trim bench's operating points and the tone's 1 ns step,
and none of them held its figures at a lower cost. The trimdac bench's 20 samples at tt
took 841 s before and 347 s after, in two runs that were not made side by side.

Whole CI runs (``bash .ci/run`` on a clean clone with ../shared beside it and an empty
HOME, 8 jobs) on this machine, 8 cores, nothing else running:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall
     - User
     - System
   * - d1c1a69, first
     - 22.6 min
     - 6122 s
     - 55 s
   * - 875b634
     - 11.8 min
     - 2689 s
     - 48 s
   * - d1c1a69, again after 875b634
     - 21.5 min
     - 5851 s
     - 51 s
   * - f657362 (875b634 and notes)
     - 10.6 min
     - 2570 s
     - 46 s
   * - 04d3818 (f657362 and one loop of .ci/run)
     - 11.4 min
     - 2748 s
     - 48 s

The user time of the same commit moved by 4.4% between two runs, so a ratio of two runs
carries about that much. Against the two runs of d1c1a69, the cheaper benches took 43.9%
and 46.0% (875b634), 42.0% and 43.9% (f657362), and 44.9% and 47.0% (04d3818), 44.6% of
their means in all. The three runs gave the same value for every row and sample.

Every row's worst figure in the CI run on commit 875b634 was compared with the CI run on
d1c1a69. Four moved by more than 0.5% of their limits, all four by the NMOS switches of
BLANK (commit 96533d7), and none by the cheaper runs:

.. list-table::
   :header-rows: 1

   * - Row
     - d1c1a69
     - 875b634
   * - psrr (stretch)
     - 38.16 dB, ss_1v14_0c
     - 39.94 dB, ss_1v14_0c
   * - overload_blank_error
     - 0.584 mV, ff_1v26_85c
     - 2.513 mV, ff_1v26_85c
   * - wake_error
     - 0.569 mV, ss_1v14_85c
     - 2.339 mV, tt
   * - overload_free_error (stretch)
     - 213.9 mV, ff_1v26_85c
     - 210.3 mV, ff_1v26_85c

The largest of the other moves are tone_dc_settle (-0.4699 to -0.4654 mV, 0.45% of its
limit), closed_loop_bw (29.95 to 30.02 MHz, 0.35%), phase_margin_blank (60.61 to
60.47 deg, 0.31%) and tone_dc_shift (0.168 to 0.171 mV, 0.26%). The registers' figures
moved by 0.0002 steps at most, and trim_span_mismatch and trim_step_mismatch by under
5 uV. The new rows gain_ac_typical (5.970 dB) and model_gain_typical (-1.989) have no
earlier figure.

Failures met
~~~~~~~~~~~~

- Tone at 2 ns. THD and gain held (0.004 dB, 2e-6), but dc_settle_mv moved by 20 uV
  (-0.2421 to -0.2617 mV at ss_1v14_85c, -0.4699 to -0.4904 mV at ff_1v26_85c), 2% of its
  limit, and the move grew about as the square of the step. Fix: 1 ns, which moves it by
  3 to 4 uV.
- Model tones at 2 ns for all three. thd_error_3mhz_db moved by 0.017 dB at ss_1v14_85c and
  0.022 dB at ff_1v26_85c, over the 0.015 dB that is 0.5% of its limit. Fix: 1 ns for the
  3 MHz tone, whose own THD then moved by 0.005 dB.
- Model step run at 0.2 ns. step_small_error_pct moved from 2.014 to 1.964 at
  ff_1v26_85c, 0.5% of its limit. Fix: 0.15 ns.
- Overload run without BLANK at 10 ns. free_error_mv moved from 84.135 to 83.931 mV at
  ss_1v14_85c. Fix: that run keeps 5 ns.
- The first trimdac sweep checked its length with ``if length({$result}.reading) <> 4``.
  The ``if`` of ngspice does not expand a plot named in braces, so it warned that the vector
  was missing and took the condition as false, and signoff voided the run on the warning.
  Fix: the length goes into a vector first.
- Source stepping alone (``gminsteps=0``) made a trim reading in a third of the time, but
  the re-read of code 10000 moved by 92 uV, so the bench failed. It was dropped.
- User seconds of an unchanged deck varied by up to a third with the load on the machine
  (the model bench's step run took 43.7 s and 57.7 s in two runs of the same deck), so the
  table above compares runs made side by side.
- Register bench at 20 ns. The CI run on commit 6a9b59f stopped at ss_1v14_0c, 0.53 us
  into the run, with a too small time step on node ibias. Design runs there stopped at
  5 ns too (8.26 us, node pd), and ran through at 10 ns, as did tt, ss_1v14_85c and
  ff_1v26_85c. Fix: 10 ns.
- KLU and ``trtol=20`` in the register deck. Each stopped with a too small time step, KLU
  at tt (4.06 us) and ss_1v14_85c (8.24 us), ``trtol=20`` at tt and ff_1v26_85c. Fix:
  neither is used there.
- One DC sweep of all 32 codes, through behavioural sources for the bits on a swept code
  voltage. At ff_1v26_85c one point of the sweep failed its Newton run, gmin and source
  stepping, and the transient fallback gave another operating point, so the largest step
  read 0.879 mV against 0.795 mV. Walking the codes in Gray order, one bit a point, gave
  the right steps there, but several points still needed gmin stepping and the run saved
  only a quarter. Fix: neither is used, and the codes stay in sweeps of four that each
  start from a full operating point.
- The BLANK runs of the overload bench starting 3 us earlier saved 4% and were left as
  they were.

Datasheet curves
----------------

The datasheet's response, noise and offset curves (``doc/datasheet_response.png``,
``doc/datasheet_noise.png``, ``doc/datasheet_offset.png``) come from ``make plots`` on
the working tree after commit 4aa7cb3, whose circuits and layout are those of that
commit: fresh runs of the ac, noise and trimdac benches on the extracted core at the four
CI corners, rendered by gnuplot through ``doc/plots/datasheet.tcl``. The SNDR curve
(``doc/datasheet_sndr.png``) comes from ``make sndr`` on commit 12959db, the model of the
loop fitted at tt. The electrical table of the datasheet (``doc/datasheet_figures.rst``) is written
by ``doc/plots/figures.py`` from the values of the ``make check`` run that it names.
