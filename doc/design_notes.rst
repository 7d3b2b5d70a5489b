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

Logic bench
-----------

The ``logic`` bench runs the trim register (orgel_trim_ctrl) in Icarus with its CODE
driving the real-number model (orgel_trim_model). The logic has no analog corner, so the
bench names its own, tt at 1.2 V and 27 C, and makes the one transistor run that the model
needs: OUT at rest for each of the 32 codes, one operating point a code on one die, with
the bits moved by alter. It refuses any other corner.

signoff gives a ``no_corners`` command with a cell list what it gives any command bench:
``$SIGNOFF_HEADER`` with the tt models, ``.temp 27`` and ``vdd=1.2``, ``$SIGNOFF_NETLIST``
with the extracted core and the feedback network's schematic, ``SIGNOFF_CORNER=tt`` and a
start-up file for ngspice. It also insists that the command reads the netlist. We found
this with a throwaway configuration whose command only printed its environment, under
``signoff sim`` and ``signoff run`` alike. The bench therefore builds its deck from the
header and the netlist, as the trim bench does.

The measured offsets go into a parameter file for the model. The other parameters are
typed-in values from the design budgets (gain -2, 30 MHz, 30 V/us, no a2 or a3), which
the bench does not judge. The model's noise is off. The testbench reads vref and the
offsets from the same file and checks:

.. list-table::
   :header-rows: 1

   * - Sequence
     - Checks
   * - Power-up reset, RST_N from unknown to low
     - CODE 10000 and SDO 0 in reset, OUT at the offset of 10000 after release
   * - Serial load of each of the 32 codes, MSB first
     - CODE holds while shifting, SDO before each rising edge reads back the word
       shifted in before, CODE and SDO after the SLOAD edge, OUT 2 us later
   * - Two loads in a row with no shift between
     - CODE keeps the word, and the next read-back gives it unchanged
   * - RST_N low after three bits, then an SLOAD edge in reset
     - CODE 10000, SDO 0, OUT at the offset of 10000, a read-back of 00000
   * - RST_N low while SCLK is high, just after a load edge
     - the same

SCLK runs at 50 MHz and SDI and SLOAD change on its falling edge, which gives 10 ns of
setup and of hold. During each load SDI carries the complement of the word's last bit, so
a load that also shifted would always change the register. OUT must lie within 10 uV of
vref plus the offset of the word that was meant. This names the code only if no two codes
lie within twice that tolerance, and the bench fails if any do.

The reset test pulls RST_N low while SCLK, SDI and SLOAD are unknown, then holds it while
those inputs float, go unknown and step through 0, 1, x and z, and resets once more after
a load. It counts every bit of CODE and SDO that is x or z at 11 sample points.

Results of a design run on the working tree after commit 368972a (offsets on the
extracted core with the feedback network's schematic, register and model in Icarus 13).
A run takes 30 to 45 s, almost all of it in ngspice.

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
     - 199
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
   * - step between adjacent codes
     -
     - 0.785 to 0.796 mV

The planted logic fault (``tests/faults/sload_shifts.patch``) lets the register shift on
the SLOAD edge as well. The same command in a patched copy gave 55 failures of 199
checks. A register that resets CODE to 00000, one with CODE[1] and CODE[0] crossed (19
failed checks of OUT) and one whose reset leaves the shift register alone (8 unknown
bits) are tests in ``tests/logic.test``.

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

Model
-----

The real-number model (``model/orgel_trim_model.sv``) works one step of ``timestep`` at a
time. Each step takes IN against vref, adds one sample of input-referred noise when the
noise is on, and multiplies by the closed-loop gain to get the target. The output's linear
deviation y then closes the share 1 - exp(-2 pi bandwidth timestep) of its distance to the
target, which is one pole sampled exactly, and the change of one step is capped at
slew_rise times the step going up and slew_fall times the step going down. OUT is
vref + offset_CODE + y + a2 y^2 + a3 y^3, held between swing_low and swing_high. The noise
is white, one Gaussian sample a step with sigma noise_density / sqrt(2 timestep), from a
64-bit LCG that +seed starts. OUT takes its rest level in the time step in which the
parameter file is read, so no run starts from 0 V. A CODE with an unknown bit gives NaN.

The ``model`` bench (``benches/model.tcl``) fits the parameters at the corner that signoff
sets, on the extracted core and the feedback network's schematic, with the sources of the
plain decks (``benches/sources.inc``). It runs one ngspice at a time:

- vref is the reference source in the operating point.
- bandwidth comes from an ac run taken from IN, after the 500 ohm source, which is the
  model's input. It is the -3 dB point against 1 MHz. The ac bench takes its figure from
  the source instead, which gives 40.6 MHz at tt against 47.5 MHz from IN.
- noise_density comes from .noise over 100 kHz to 20 MHz with the source resistor
  silent (``noisy=0``), so that it is the amplifier's own noise. It is the density at IN
  that gives the run's output noise vn over the same band through the model's gain and
  pole: vn / (\|gain\| sqrt(bw (atan(20 MHz / bw) - atan(100 kHz / bw)))).
- offset_0 to offset_31 are OUT minus vref at each code, from operating points with the
  bits moved by alter and no reset, so that every code is read on one die.
- slew_rise and slew_fall reproduce the step bench. The bench runs its input and its
  measure, then bisects each limit on the model's own step from the same input, until the
  limit is bracketed within 0.05%, and checks that the model's 20 to 80% figure lies
  within 0.5% of the step bench's. The pole takes part in that slope, so the limit lies a
  little above the step bench's figure (41.6 against 40.6 V/us rising at tt).
- swing_low and swing_high come from the same transient, which continues with 200 ns at
  0.9 V below and above the reference at the source. The clipped levels are averaged over
  the last 20 ns of each, and the bench fails if OUT stops less than 50 mV short of what
  the gain asks for.
- gain, a2 and a3 come from a 1 MHz tone of 0.2 Vpp at OUT, as a2 = 2 H2 / A^2 and
  a3 = 4 H3 / A^3 with A the fundamental. Each takes its sign from the harmonic's phase
  against twice or three times the fundamental's. The gain is that of the fundamental
  with the pole's loss and a3's share given back.
- timestep is 0.5 ns, 2000 steps in a period at 1 MHz.

The bench then runs the transistors with the tone bench's source (0.4 Vpp at OUT) and
the model in Icarus with the same input and its noise off, and takes the THD of both
(harmonics 2 to 5) with the same measure. ``thd_error_db`` is the model's THD minus the
transistors'. ``gain`` is the model's own gain at 1 MHz from that run and is held by
``model_gain``.

Both tones run 8 us instead of the tone bench's 30 us, which keeps the bench near
2.5 minutes at tt on an idle machine and under 5 minutes on a busy one. The DC level of
OUT still moves after a tone starts (up by 3.4 mV in the first 2 us and back within
15 us), and a plain DFT over windows of one to four periods in the first 8 us gave -62.3
to -67.9 dBc. The measure (``benches/measure/waveform.tcl``) therefore fits the harmonics
of the last four periods together with a cubic trend in time. On one 30 us tone at tt (the tone bench's
deck with its samples written out, a design run), it gave -69.23 dBc over 4 to 8 us and
-69.13 dBc over 20 to 30 us. The tone bench gave -69.10 dBc by ngspice's fourier
(``signoff sim signoff/orgel_trim.toml tone --corner tt``, design run), so the short tone
reads 0.13 dB low.

Figures of a design run of the model bench at tt (``signoff sim signoff/orgel_trim.toml
model --corner tt`` on the working tree after commit 368972a, extracted core and the
feedback network's schematic). ``make sndr`` repeated it with the same figures.

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - Value at tt
   * - gain (fitted)
     - -1.9887 V/V (ac from IN -1.9890 V/V)
   * - bandwidth
     - 47.49 MHz
   * - slew_rise, slew_fall
     - 41.58 V/us, 48.00 V/us (step bench 40.56 V/us, 45.53 V/us)
   * - a2, a3
     - 0.00325 1/V, -0.00547 1/V^2 (from a 0.1988 Vpp tone)
   * - noise_density
     - 19.53 nV/rtHz at IN (168.5 uVrms at OUT over the band)
   * - swing_low, swing_high
     - 0.010 V, 1.200 V
   * - offset_0, offset_16, offset_31
     - -12.918 mV, -0.287 mV, +11.572 mV
   * - THD at 0.4 Vpp, model and transistors
     - -69.70 dBc, -69.23 dBc
   * - thd_error_db (limit within 3 dB)
     - -0.46 dB
   * - gain, the model's own at 1 MHz (limit -2.04 to -1.96)
     - -1.9880 V/V (transistors -1.9873 V/V)

The same command at each corner, one corner at a time on the same tree:

.. list-table::
   :header-rows: 1

   * - Corner
     - thd_error_db
     - Model THD, transistors' THD
     - gain, model and transistors
     - Run time
   * - tt
     - -0.46 dB
     - -69.70 dBc, -69.23 dBc
     - -1.9880, -1.9873 V/V
     - 208 s
   * - ss_1v14_0c
     - -0.10 dB
     - -70.30 dBc, -70.20 dBc
     - -1.9873, -1.9872 V/V
     - 181 s
   * - ss_1v14_85c
     - -1.00 dB
     - -68.49 dBc, -67.49 dBc
     - -1.9886, -1.9872 V/V
     - 157 s
   * - ff_1v26_85c
     - +0.29 dB
     - -67.67 dBc, -67.96 dBc
     - -2.0070, -1.9988 V/V
     - 201 s

Run times are wall-clock with at least one other simulation running. At ss_1v14_85c the
short tone reads -67.49 dBc against the tone bench's -67.2 dBc (``make check`` on ca554e0),
and the model is 1 dB cleaner than the transistors, whose distortion grows faster than a
cubic from 0.2 to 0.4 Vpp there.

``tests/faults/c1_one_unit_short.patch`` leaves out C1B, so C1 at INN is one unit. In a
patched copy of the tree, after ``make netlists``, the model bench at tt gave a model gain
of -0.9962 V/V (transistors -0.9958 V/V), so ``model_gain`` fails, while
``thd_error_db`` stayed at -0.35 dB.

``make sndr`` sweeps the model at 1 MHz from 10 mVpp to 1 Vpp at OUT with the parameters
of a fresh model bench at tt (``model/sndr.tcl``, ``doc/datasheet_sndr.png``). SNDR takes
the noise and distortion of every bin from 100 kHz to 20 MHz but the tone's, from 20
periods with the noise on (seed 1). THD comes from a second run with the noise off,
because the noise in the harmonics' bins hides the distortion of a small tone. Figures
from the model, run of ``make sndr`` on the working tree after commit 368972a, repeated
after commit 4aa7cb3 with the same figures:

.. list-table::
   :header-rows: 1

   * - Output
     - SNDR
     - THD
   * - 10 mVpp
     - 26.5 dB
     - -101.8 dBc
   * - 0.1 Vpp
     - 46.5 dB
     - -81.8 dBc
   * - 0.4 Vpp
     - 58.4 dB
     - -69.6 dBc
   * - 0.7 Vpp
     - 61.3 dB (highest)
     - -64.5 dBc
   * - 0.9 Vpp
     - 46.1 dB
     - -48.8 dBc
   * - 1.0 Vpp
     - 28.2 dB
     - -28.6 dBc

Below 0.7 Vpp the noise of 168 uVrms sets SNDR. Above 0.8 Vpp OUT reaches swing_low,
0.44 V below its rest level. Slew does not limit a 1 MHz tone (3.1 V/us at 1 Vpp).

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
- The first fit took the gain from the ac run. At ff_1v26_85c the transistors' gain at
  1 MHz falls with the swing (2.012 in ac, 2.006 at 0.2 Vpp, 1.999 at 0.4 Vpp), which
  no term of the polynomial carries (a3 came out at +0.024 1/V^2), so the model read
  -2.013 against the transistors' -1.999. The gain now comes from the 0.2 Vpp tone, and
  the model reads -2.007 there.
- The first swing run drove the source 0.4 V each way, and under the C1 fault (gain -1)
  OUT never clipped, so the bench read 0.848 V as swing_high. The overdrive is now 0.9 V,
  and the bench checks that OUT clipped.

Trim register
-------------

``rtl/orgel_trim_ctrl.sv`` holds a 5-bit shift register and the 5-bit CODE. At a rising
SCLK edge it shifts SDI in, MSB first, or, with SLOAD high, copies the shift register into
CODE without shifting. RST_N clears the shift register and sets CODE to 10000 at once.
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

Figures of a design run (``tclsh flow/run.tcl -work build/flow -cores 4`` on the working
tree after commit 4aa7cb3, 42 s, and the same figures from ``signoff sim
signoff/orgel_trim.toml flow --corner tt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - setup_slack_ns
     - 0 or more
     - 7.02 ns (slow corner, SLOAD to CODE[3], with the input 12 ns after the rising edge)
   * - hold_slack_ns
     - 0 or more
     - 0.12 ns (fast corner, shift[4] to CODE[4])
   * - drc_violations
     - 0
     - 0
   * - cells
     -
     - 36 (10 flip-flops, 9 multiplexers, 14 buffers, 3 gates), fill and taps not counted

The flow's ``make lvs`` fails as installed and is not run. The routed netlist is not
compared with the RTL by a formal check. The register bench below runs it on transistors.

Register on the DAC
~~~~~~~~~~~~~~~~~~~

The ``register`` bench (``benches/register.tcl``, ``benches/register_deck.sp``) writes
the routed netlist (``build/flow/orgel_trim_ctrl.v``) as a subcircuit of the kit's
standard cells, pin orders from the kit's SPICE library, and puts it in front of
orgel_trim with 20 fF of estimated wire on each code line. The amplifier starts from its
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
tree after commit 4aa7cb3, extracted core and the feedback network's schematic, the four
corners at once:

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
     - 0.7877 mV
     - 0.0375
     - 0.0041
     - 0.013
     - 0.0099
     - 122 s
   * - ss_1v14_0c
     - 0.7775 mV
     - 0.0395
     - 0.0013
     - 0.0049
     - 0.0041
     - 123 s
   * - ss_1v14_85c
     - 0.7916 mV
     - 0.0277
     - 0.0082
     - 0.0207
     - 0.0157
     - 123 s
   * - ff_1v26_85c
     - 0.7928 mV
     - 0.0428
     - 0.0211
     - 0.0419
     - 0.0191
     - 122 s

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
  with a 1 ns step), and a run takes 122 s instead of 160 to 200 s. An earlier version of
  the bench ran the transient again with a smaller step after such a stop; signoff counts
  any ngspice error as a void run, and so does the bench now.

Datasheet curves
----------------

The datasheet's response, noise and offset curves (``doc/datasheet_response.png``,
``doc/datasheet_noise.png``, ``doc/datasheet_offset.png``) come from ``make plots`` on
the working tree after commit 4aa7cb3, whose circuits and layout are those of that
commit: fresh runs of the ac, noise and trimdac benches on the extracted core at the four
CI corners, rendered by gnuplot through ``doc/plots/datasheet.tcl``. The SNDR curve
(``doc/datasheet_sndr.png``) comes from ``make sndr`` on the same tree, the model fitted
at tt. The electrical table of the datasheet (``doc/datasheet_figures.rst``) is written
by ``doc/plots/figures.py`` from the values of the ``make check`` run that it names.
