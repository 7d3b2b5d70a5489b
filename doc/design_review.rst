Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults they could show. A
second reading of the plan and the specification added three cases (S1 to S3). A later
review of the plan's later phases added R6 to R8 and m12 to m16, and one of the modes
(BLANK and PD), the model of the loop and the drawn feedback network added R9 to R13 and
m17 to m19. m20 came from a run of the register's RTL during that review. A review of
the fully differential version added R14 to R17 and m21 to m24, and m25 and m26 came
from runs of the built single-ended macro at the same review. All of them but m25 stay
open until the differential version and its model are built. m27 came from later design
runs of a wake after a power-up with PD high and after a long PD, and is answered in the
datasheet's timing. Nothing was simulated in any review. The table keeps each finding,
the fix that the design carries and the test or run that covers it. Where a run is
named, it is a bench of ``signoff/orgel_trim.toml`` and its result is in the README's
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A pseudo-resistor of two series PMOS with one fixed gate rectifies the 0.4 Vpp tone
       and pulls OUT down by about 150 mV, so M6 enters triode and THD fails.
     - serious
     - Balanced pseudo-resistor: source-to-source PMOS sections whose gates follow their
       common node at a fixed VSG, so the I-V is odd and saturates.
     - rows tone_dc_shift and tone_dc_settle on the tone bench, and pseudo_resistor_odd on
       the feedback bench, at every corner
   * - R2
     - Trim window closed at the plan's numbers: Iu of 0.2 uA gives 0.89 mV steps, and the
       PMOS interface-state factor spreads a current-ratio step by 2% across corners.
     - serious
     - Unit current from a replica of M1/M2 driven by VREF and VREF - dV from a resistor
       divider, centre step aimed at 0.78 mV, M6 at the current density of M3 and M4.
     - trimdac bench at tt, ss and ff (rows trim_range_low, trim_range_high, trim_step,
       and ``vos_mid_mv``, ``end_step_ratio``)
   * - R3
     - R up to 1e10 ohm with 1 pA of gate current moves the trimmed output by 1.9 mV at 85 C.
     - serious
     - R bounded by 0.3 mV / Ig, with Ig read at ff_1v26_85c. The kit's gate current makes
       this bound lower than the noise bound of 6e7 ohm, so the leakage bound is kept (see
       the design notes).
     - row pseudo_resistor_ig_r on the feedback bench at every corner, and trimmed_offset
       at 0 and 85 C
   * - R4
     - ngspice draws a new die at every reset, so a search with alterparam and reset decides
       each bit on another die.
     - serious
     - No reset within a sample. Codes change by alter on the bit sources, and each
       temperature runs in its own process with the same seed.
     - trim bench (fails when the re-read of its first code moves by more than 10 uV), and
       the reader test in ``tests/trim.test``
   * - R5
     - The trim register never runs on transistors, so reset, load and shift at 50 MHz are
       not shown in front of the DAC.
     - serious
     - A transient bench with the routed register in kit cells in front of the DAC, at every
       corner: reset, loads, a shift with SLOAD low, reset and reload.
     - register bench at every corner, rows register_code_error, register_shift_move,
       register_reset and register_reload
   * - m1
     - Crossover at ss_1v14_85c about 18 MHz.
     - minor
     - I5 of 50 uA with a wider pair, and Cc of 0.83 pF.
     - loop and ac benches at ss_1v14_85c
   * - m2
     - The slew figure is partly linear settling, about 30 V/us at ss_1v14_85c.
     - minor
     - Slew budgeted on the 20 to 80% figure, I5 - 31 Iu kept at 40 uA or more.
     - step bench at every corner
   * - m3
     - MZ turns off at ss_1v14_0c on the OUT side or with V(OUT1) at 0.7 V.
     - minor
     - MZ long, on the OUT1 side, RZ within 0.7 to 2 times 1/gm6.
     - ``benches/rz.sp`` run once at the four corners (design notes)
   * - m4
     - Ig placed on M2 would make INN the non-inverting input.
     - minor
     - INN drives M1, the diode-side device.
     - tone bench (gain is about -2)
   * - m5
     - The phase-margin budget left out the load-mirror doublet.
     - minor
     - Second pole at 3 times the crossover, the source's lead not counted.
     - loop bench at every corner
   * - m6
     - After a code change OUT jumps by 3.25 times the change and settles with R C2.
     - minor
     - The tester waits six R C2, and ngspice reads with op.
     - trim procedure option ``-settle``
   * - m7
     - A pulse that starts at its low level drives OUT to -0.05 V on the first edge.
     - minor
     - The step's PWL starts at VREF and the second period is measured.
     - step bench
   * - m8
     - Neighbours of the end codes wrap around in a 5-bit word.
     - minor
     - Neighbours clamped to 0 and 31.
     - ``tests/trim.test``, an offset beyond the range at both ends
   * - m9
     - The kit's length mismatch is absolute per instance.
     - minor
     - The pair is four instances of L = 0.5 um a side.
     - trim bench over 20 seeds (untrimmed_offset_sigma)
   * - m10
     - The after-trim budget left out the DAC units' own mismatch.
     - minor
     - Unit area budgeted for 0.3 mV.
     - trim bench over 20 seeds
   * - m11
     - a2 and a3 from a DC sweep understate the 1 MHz THD.
     - minor
     - a2 and a3 from a 1 MHz tone at 0.2 Vpp.
     - model bench at every corner (its own 0.2 Vpp tone), row model_thd_agreement
   * - S1
     - The balanced pseudo-resistor still rectifies a 1 MHz tone through the capacitance of
       its common node, which charges fast on one half-cycle and slowly on the other.
     - serious
     - Capacitors from the common node to OUT and to INN make it follow half the swing,
       the well capacitance is drawn in the schematic, and the settled DC shift has a row.
     - tone bench, row tone_dc_settle of the project's own
   * - S2
     - Replica mismatch moves the trim range and step outside their limits, but the
       trimdac rows run without mismatch.
     - serious
     - Range and step over the mismatch seeds are rows of the project's own. The span is
       judged there, since the range of a die also carries its untrimmed offset. The
       replica now has four times the area of one M1 instance a side and dV is doubled,
       which is still not enough. Three attempts are recorded in the design notes.
     - rows trim_span_mismatch and trim_step_mismatch on the trimdac bench over 20 seeds,
       both still missed, listed in ``signoff/pending`` with their three attempts
   * - S3
     - The trim lives only in the register's flip-flops and is lost at every reset or
       power-down.
     - serious
     - The procedure returns the code of each die. The chip must store it in non-volatile
       memory and load it after every reset (README and ``doc/trim.rst``).
     - ``tests/trim.test`` (the returned code); the register bench resets the register,
       reloads a stored code and checks the offset (row register_reload at every corner)
   * - R7
     - After power-up, OUT settles through the saturated pseudo-resistor later than the
       tester's first reading, so a good die can be rejected. The DAC's mirror loop also
       rested once at zero current in a power-up run at ss_1v14_0c.
     - serious
     - The procedure waits a power-up time (``-powerup``, 1 ms by default) before its first
       reading, against 146 us, the longest settling found (ss_1v14_0c).
     - power-up bench at every corner, rows powerup_out_settle (200 us or less) and
       powerup_unit_current (unit current within 1%), run on the extracted core; the
       ``-powerup`` tests in ``tests/trim.test``; ``make crossings``
   * - R6
     - A circuit slip that moves the model's figures is followed by the refitted model, so
       thd_error_db stays near zero and no row catches it.
     - serious
     - A row of the project's own on the model's closed-loop gain (-2.04 to -1.96) at every
       corner, and the second circuit fault aimed at it.
     - rows model_gain and model_gain_typical on the model bench; fault
       ``tests/faults/c1_one_unit_short.patch`` on model_gain_typical
       (C1 one unit short, model gain -0.996 at tt while thd_error_db stays at -0.35 dB)
   * - R8
     - Loading only 10000, 01111 and 10000 cannot show crossed low bits in the routed
       netlist's port line.
     - serious
     - After reset the bench loads 00000, then 00001, 00010, 00100, 01000 and 10000, and each
       reading against the 00000 reading must be 1, 2, 4, 8 and 16 steps within half a step.
     - register bench at every corner, row register_code_error
   * - m12
     - A slew limit ahead of the pole makes the model's 20 to 80% slope low, because the
       bench's figure is partly linear settling.
     - minor
     - The slew limits are fitted so that the model's own step gives the transistors' 20 to
       80% figures.
     - model bench, which prints the fitted limits beside the step run's figures
   * - m13
     - A model with no swing limit overstates SNDR at large amplitudes.
     - minor
     - The model clips at the transistors' output swing, read from an overdriven step.
     - model bench (fails if the step did not clip); ``make sndr``
   * - m14
     - The model's noise raises its THD in a short window.
     - minor
     - The THD comparison runs with the model's noise off.
     - model bench
   * - m15
     - The extracted core makes the long benches slower, and the model bench runs two
       tones a corner.
     - minor
     - One extracted tone run was timed at tt before the model: 3 min 40 s on one core. The
       model bench's tones are 8 us long and read THD by a fit over the last four periods.
     - design run of the tone bench on the extracted core; CI time in the README
   * - m16
     - The logic bench has no corner but needs the offset against code.
     - minor
     - It names its corner (tt) and runs the 32 codes on transistors itself.
     - logic bench (refuses any other corner)
   * - R9
     - The midpoint balance of the pseudo-resistor rests on estimated well loads (CWX1
       23 fF, CWX2 30 fF) that the kit's Magic extraction leaves out, so a drawn feedback
       network moves X2's divider from 0.501 to 0.527 and OUT by several mV under the tone.
     - serious
     - Before the network is drawn, tone_dc_shift is run with the X and G loads varied by
       30% either way on the schematic, and where it does not hold the balance is changed
       so that no junction capacitance sets it.
     - not covered yet: the feedback network is still a schematic with its estimated loads
   * - R10
     - With BLANK high, SB1 raises the feedback factor from 0.29 to 1 and hangs 5 to 6 pF
       on OUT, the margin of the 20 pF case, and SB1's resistance costs about 5 degrees
       per 100 ohm, while a switch of 100 ohm puts 10 mV or more of charge on OUT.
     - serious
     - BLANK keeps the loop's crossover where it is in normal operation (extra Miller
       capacitance switched in on the OUT1 side), so SB1 is sized for its charge alone.
     - rows phase_margin_blank (loop_blank bench) and overload_blank_error (overload
       bench) at every corner. CB (2.0 pF) is switched to the junction of MZ and Cc, and
       SB1 is 2u/0.13u
   * - R11
     - On waking, BLANK falls while NBIAS is still about 18 mV short, and the offset's
       recovery reaches OUT three times over and decays only with R C2 (-1.6 to -2.6 mV).
     - serious
     - The bias lines that set the offset hold their charge in PD, with their series
       device opened and their loads cut.
     - row wake_error (wake bench) at every corner, which also prints NBIAS and PLINE
       against their levels when BLANK falls; fault g2_boost_phase.patch
   * - R12
     - Pulling IPR to VSS in PD turns the pseudo-resistor's bias diode fully on (0.1 to
       0.2 mA).
     - serious
     - PMOS gate lines go to VDD and NMOS gate lines to VSS in PD, and each schematic lists
       its pulled or held nodes.
     - row pd_supply_current (wake bench) at every corner; the pulled and held nodes are
       listed in the notes of orgel_bias, orgel_trimdac and orgel_feedback
   * - R13
     - pd_supply_current cannot be met as first defined: IBIAS from the bench's VDD fills
       the 10 uA alone, and the DAC's 31 units pass about 7 uA from their held gates.
     - serious
     - The wake bench feeds IBIAS from its own source and prints its current apart, and
       both steering switches of every DAC unit open in PD.
     - row pd_supply_current (wake bench), with pd_ibias_ua printed apart
   * - m17
     - The NBIAS filter's labels disagree (1 Mohm with 1.4 pF is 114 kHz, not about
       250 kHz).
     - minor
     - The wake bench prints NBIAS's settling, which the wake timing rests on.
     - the wake bench's nbias_error_mv at every corner; the note of orgel_bias gives the
       time constant that the wake bench shows
   * - m18
     - A model that holds OUT at rest in BLANK misses the burst current through SB1 and the
       release step.
     - minor
     - The model carries OUT's level in BLANK and the release step, decaying with r c2,
       both from a transistor run of the model bench at the same corner (model_blank.sp).
     - tests model-blank-1 to model-blank-3 and model-pd-1 to model-pd-6 in
       tests/model.test, and the wake check of the logic testbench
   * - m19
     - Extracting two abutting leaves misses coupling across their edge, and INN beside IN
       or OUT there adds to C1 or C2.
     - minor
     - INN has VSS on both sides of the shared edge.
     - not covered yet: the feedback network is not drawn
   * - m20
     - After a reset the shift register held 00000, so a load with nothing shifted moved
       CODE from mid-scale to the end of the range.
     - minor
     - The shift register resets to mid-scale (10000) like CODE.
     - logic bench (a load with nothing shifted after the power-up reset and after a later
       reset, row logic_failures); test logic-icarus-6 in ``tests/logic.test`` with a
       planted register whose shift register resets to 00000
   * - m25
     - BLANK's complementary switches cost the supply rejection. The PMOS halves of SB1
       and SB2 and the half-size dummies rest with their n-wells and gates (BLANK_N) at
       VDD on INN and MID, and psrr fell from 39.98 to 38.16 dB at ss_1v14_0c.
     - minor
     - SB1 and SB2 are NMOS switches alone, with no dummies, so nothing on INN or MID has
       a gate or a well at VDD in normal operation. Their release step is held by
       overload_blank_error and wake_error.
     - stretch row psrr (psrr bench) at every corner, which still misses 40 dB at
       ss_1v14_0c (``signoff/pending``), and rows overload_blank_error (overload) and
       wake_error (wake) for the release step
   * - R14
     - The differential common-mode loop has a second stable state with both outputs and
       both amplifier inputs near VDD, which a power-up bench from zero charge cannot see.
     - serious
     - An anti-latch branch in orgel_fd_cmfb that passes nothing in normal operation.
     - not covered yet: the differential version is not built
   * - R15
     - Two feedback networks at the single-ended R give 230 to 246 uVrms of output noise
       against 250 uVrms, before the drawn INA and INB wiring.
     - serious
     - R about three times higher in the differential networks, where Ig R is common
       mode. The budget is 230 uVrms.
     - not covered yet: the differential version is not built
   * - R16
     - The reused second stage passes 224 uA a side, so the differential supply current
       reaches 0.58 to 0.60 mA against 0.6 mA.
     - serious
     - orgel_fd_stage2 with 12 of the 14 load units, and the phase margin shown again.
       The supply budget is 0.55 mA.
     - not covered yet: the differential version is not built
   * - R17
     - A second configuration of the single-ended kind does not fit in CI's time on a
       2-core machine.
     - serious
     - The differential configuration reruns no bench of a shared cell and combines its
       figures into one transient and one AC deck a corner, and takes at most half the
       user time of the single-ended one.
     - not covered yet: the differential version is not built
   * - m21
     - The trim procedure refuses a target of 0 V with a lower bound of 0 V, and rejects
       the negative readings of OUTP - OUTM.
     - minor
     - The differential bench passes -1.26 and 1.26 V as bounds, and the procedure's tests
       feed negative readings, a tie across zero and a garbled reading.
     - not covered yet: the differential version is not built
   * - m22
     - A common-mode transconductance of 0.3 gm1 with two extra poles at four times the
       crossover leaves 48 to 53 deg against 60 deg.
     - minor
     - 0.15 gm1, with the extra poles at eight times the crossover.
     - not covered yet: the differential version is not built
   * - m23
     - A 10 mV row on the output common mode contradicts the CMFB's range, since the DAC's
       common current alone moves about 15% from 27 to 85 C.
     - minor
     - The fixed parts' bias tracks the tail and the DAC's common current, and the row is
       20 mV.
     - not covered yet: the differential version is not built
   * - m24
     - PSRR and CMRR on a symmetric netlist read numerical noise.
     - minor
     - Both are measured over the 20 mismatch seeds at tt and the worst is printed.
     - not covered yet: the differential version is not built
   * - m26
     - The model is 2.0 to 4.1 dB optimistic on THD at 5 MHz and 0.4 Vpp, while it holds
       at 1 and 3 MHz.
     - minor
     - The model's agreement is held at 5 MHz too when it is rebuilt for the differential
       version.
     - not covered yet: the model is not rebuilt
   * - m27
     - PD high at power-up, or a PD far over 100 us, leaves PLINE off its level when BLANK
       falls, and the first echo fails.
     - minor
     - Datasheet: PD low for 1 ms after power-up, and at most 100 us of PD.
     - no bench
