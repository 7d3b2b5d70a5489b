# orgel-trim

orgel-trim is an analog macro on IHP SG13G2 at 1.2 V: an inverting capacitive-feedback
amplifier with a closed-loop gain of 2 and 18 MHz or more of bandwidth, which drives the
2 pF sampling capacitor of a column ADC in an ultrasound receive chip. A 5-bit current trim
DAC in the first-stage load puts the output's DC level on the 0.45 V reference on the
tester. The DAC's unit current comes from a replica of the input pair driven by VREF and a
resistor fraction of VREF below it, so the trim step is a resistor ratio times VREF at
every process and temperature. The core (bias, both stages, the compensation and the DAC)
is drawn by a Magic script, and every row runs on its extraction.

Two active-high inputs serve the receive chain between transmit bursts. BLANK, raised
around each burst, resets the feedback network and makes the core follow VREF, so that
OUT is back at its rest within 4 mV from 0.5 us after BLANK falls. PD, raised between
lines, takes the macro's VDD current to nanoamperes while IBIAS keeps flowing and the
trim register keeps its code. The two bias lines that set the offset (NBIAS and the DAC's
filtered line PLINE) are charged only in normal operation and droop in PD. After a PD of
up to 100 us that follows normal operation, the macro wakes within a line: PD falls with
BLANK high, and BLANK falls 2 us later. A wake after a power-up with PD high, or after a
much longer PD, fails the 4 mV figure, so PD must stay low for the 1 ms power-up wait
after the supply comes up.


## Block diagram

```
             VREF 0.45 V ---------------------------+-------------------------+
                                                    |                         |
  IN --C1 2 pF--+-------------------+          +----v-------------------------v-----+
                |                   +--- INN ->| orgel_stage1: PMOS pair M1/M2,     |
                +--C2 1 pF--+       |          | NMOS mirror M3/M4 (LEGA, OUT1)     |
                |           |       |          |   orgel_stage2: M6, M7  --> OUT ---+--+--> OUT
                +--R1--MID--R2      |          |   orgel_comp: MZ + Cc              |  |   2 pF ADC
                |  balanced pseudo-resistor   |   orgel_trimdac: replica of M1/M2, |  |
                |  (orgel_feedback)  |          |   31 units steered to LEGA/OUT1   |  |
                +--------------------+----------+------------------------------------+  |
                                     +--------------------------------------------------+
  IBIAS 10 uA --> orgel_bias --> PBIAS, IPR        T4..T0 --> orgel_trimdac

  BLANK --> orgel_feedback (SB1 INN-OUT, SB2 MID-OUT), orgel_comp (CB with Cc)
  PD    --> orgel_bias, orgel_trimdac (hold NBIAS and PLINE), orgel_feedback (NSINK)
```

| Cell | Form | Ports |
|---|---|---|
| orgel_bias | xschem | VDD VSS IBIAS PBIAS NBIAS IPR PD |
| orgel_stage1 | xschem | VDD VSS INP INN PBIAS LEGA OUT1 |
| orgel_stage2 | xschem | VDD VSS OUT1 PBIAS OUT |
| orgel_comp | xschem | VDD VSS OUT1 OUT BLANK |
| orgel_trimdac | xschem, typed out by `xschem/orgel_trimdac.tcl` | VDD VSS PBIAS VREF T4 T3 T2 T1 T0 LEGA OUT1 PD |
| orgel_feedback | xschem | VDD VSS IN INN OUT IPR BLANK PD |
| orgel_core | SPICE, `spice/orgel_core.spice`, drawn by `layout/orgel_core.tcl` | VDD VSS IBIAS VREF INN OUT T4 T3 T2 T1 T0 IPR BLANK PD |
| orgel_trim | SPICE, `spice/orgel_trim.spice` | VDD VSS IBIAS VREF IN OUT T4 T3 T2 T1 T0 BLANK PD |
| orgel_trim_ctrl | SystemVerilog, `rtl/orgel_trim_ctrl.sv`, routed by `flow/run.tcl` | RST_N SCLK SDI SLOAD CODE[4:0] SDO |
| orgel_trim_model | real-number SystemVerilog, `model/orgel_trim_model.sv` | IN CODE[4:0] BLANK PD OUT |

`doc/datasheet.rst` is the datasheet. `doc/layout.rst` describes the drawn core, its
floorplan and its matching, and `doc/design_notes.rst` the design, the model and the
failures met on the way.

## Results

The figures below come from a CI run (`bash .ci/run` on a clean clone with an empty HOME,
which runs `make check`: `signoff run` on `signoff/orgel_trim.toml` and
`signoff/orgel_core.toml`, 8 jobs) on commit 875b634, in 11.8 minutes on 8 cores and 45.6
core-minutes of user and system time. A CI run on f657362 gave the same value for every
row and sample, in 10.6 minutes and 43.6 core-minutes. Source "extraction" means the drawn core extracted by Magic (capacitance only) with
the feedback network's schematic, which keeps its estimated wire loads. signoff prints
such rows as "on the schematic", because a schematic cell takes part. The worst corner is
named. Benches drive IN from 500 ohm, load OUT with 2 pF, take IBIAS from a 10 uA bench
source and VREF from 0.45 V through 1 kohm with 100 pF, and drive the code bits, BLANK and
PD through kit buffers (code 10000, BLANK and PD low, unless stated).

| Row | Limit | Worst figure | At | Bench | Source |
|---|---|---|---|---|---|
| gain_typical | -2.04 to -1.96 V/V | -1.987 | tt | tone | extraction |
| gain | -2.04 to -1.96 V/V | -1.987 (range -1.996 to -1.987) | ss_1v14_85c | tone | extraction |
| closed_loop_bw | 18 MHz or more | 30.02 MHz | ss_1v14_85c | ac | extraction |
| phase_margin | 60 deg or more | 71.3 deg | ff_1v26_85c | loop | extraction |
| slew_rise | 25 V/us or more | 32.6 V/us | ss_1v14_85c | step | extraction |
| slew_fall | 25 V/us or more | 34.7 V/us | ss_1v14_85c | step | extraction |
| thd | -55 dBc or better | -67.1 dBc | ss_1v14_85c | tone | extraction |
| output_noise | 250 uVrms or less | 214.9 uVrms | ff_1v26_85c | noise | extraction |
| trimmed_offset | within 1.5 mV | 0.52 mV (20 seeds, 0 and 85 C) | tt, 85 C | trim | extraction |
| untrimmed_offset_sigma | reported | 2.14 mV | tt | trim | extraction |
| supply_current | 0.6 mA or less | 0.350 mA | tt | supply | extraction |
| trim_range_low | -12 mV or below | -12.09 mV | ss_1v14_0c at 27 C, 1.2 V | trimdac | extraction |
| trim_range_high | 12 mV or above | 12.07 mV | ff_1v26_85c at 27 C, 1.2 V | trimdac | extraction |
| trim_step | 0.8 mV or less | 0.795 mV | ff_1v26_85c at 27 C, 1.2 V | trimdac | extraction |
| thd_typical (stretch) | -65 dBc or better | -69.0 dBc | tt | tone | extraction |
| psrr (stretch) | 40 dB or more | 39.94 dB (missed; 40.46 to 40.67 dB at the other corners) | ss_1v14_0c | psrr | extraction |
| model_thd_agreement | within 3 dB | -0.91 dB (range -0.91 to -0.06) | ss_1v14_85c | model | model and extraction |
| logic_failures | 0 | 0 | tt | logic | logic simulation (Icarus), offsets from extraction |
| logic_checks | 32 or more | 218 | tt | logic | logic simulation (Icarus) |
| logic_reset_unknown | 0 | 0 | tt | logic | logic simulation (Icarus) |
| flow_setup_slack | 0 ns or more | 7.01 ns | slow library | flow | routed register |
| flow_hold_slack | 0 ns or more | 0.13 ns | fast library | flow | routed register |
| flow_violations | 0 | 0 | | flow | routed register |

Rows of the project's own, from the same run:

| Row | Limit | Worst figure | At | Bench | Source |
|---|---|---|---|---|---|
| gain_ac_typical | 5.846 to 6.192 dB (-1.96 to -2.04 V/V) | 5.970 dB | tt | ac | extraction |
| tone_dc_shift | within 1 mV | 0.171 mV | tt | tone | extraction |
| tone_dc_settle | within 1 mV | -0.465 mV | ff_1v26_85c | tone | extraction |
| pseudo_resistor_ig_r | 0.3 mV or less | 0.228 mV | ff_1v26_85c | feedback | schematic (feedback) |
| pseudo_resistor_ig_r_cold | 0.3 mV or less | 0.469 mV (missed) | ff, 1.26 V, 0 C | feedback | schematic (feedback) |
| pseudo_resistor_odd | 30% or less | 23.6% | ss_1v14_0c | feedback | schematic (feedback) |
| powerup_out_settle | 200 us or less | 153.8 us | ss_1v14_0c | powerup | extraction |
| powerup_unit_current | 0.99 to 1.01 | 1.000 | every corner | powerup | extraction |
| trim_span_mismatch | 24 mV or more | 22.98 mV (missed, 20 seeds) | tt, 27 C | trimdac | extraction |
| trim_step_mismatch | 0.8 mV or less | 0.869 mV (missed, 20 seeds) | tt, 27 C | trimdac | extraction |
| overload_blank_error | 4 mV or less | 2.51 mV | ff_1v26_85c | overload | extraction |
| phase_margin_blank | 45 deg or more | 60.5 deg | ff_1v26_85c | loop_blank | extraction |
| overload_free_error (stretch) | 4 mV or less | 210.3 mV (missed; 14.2 at ss_1v14_0c) | ff_1v26_85c | overload | extraction |
| pd_supply_current | 10 uA or less | 0.258 uA | ff_1v26_85c | wake | extraction |
| wake_error | 4 mV or less | 2.34 mV | tt | wake | extraction |
| model_gain | -2.04 to -1.96 V/V | -2.003 (range -2.003 to -1.988) | ff_1v26_85c | model | model |
| model_gain_typical | -2.04 to -1.96 V/V | -1.989 | tt | model | model |
| model_thd_agreement_3mhz | within 3 dB | -1.55 dB (range -1.55 to +0.17) | ss_1v14_85c | model | model and extraction |
| model_rest_dc | within 1 mV | 0.000 mV | every corner | model | model |
| model_step_small | within 10% | +4.0% (range +2.0 to +4.0%) | ss_1v14_0c | model | model and extraction |
| register_code_error | 0.5 steps or less | 0.035 steps | ff_1v26_85c | register | extraction, routed register's CDL netlist in kit cells |
| register_shift_move | 0.1 steps or less | 0.019 steps | ff_1v26_85c | register | extraction, routed register's CDL netlist in kit cells |
| register_reset | 0.1 steps or less | 0.040 steps | ff_1v26_85c | register | extraction, routed register's CDL netlist in kit cells |
| register_reload | 0.1 steps or less | 0.020 steps | ff_1v26_85c | register | extraction, routed register's CDL netlist in kit cells |
| core_dc_gain (orgel_core alone) | 46 dB or more | 51.6 dB | ff_1v26_85c | core | extraction |
| lu_b_tie_distance | 20 um or less | 9.32 um | layout | rules | layout |
| wide-metal spacing, Metal1 to Metal5 | no violation | 0 | layout | rules | layout |

The mode benches run the whole macro: overload puts 2 us of 0.8 V peak at 5 MHz on IN
with BLANK high from 0.5 us before the burst to 0.2 us after it, at codes 10000 and 00000,
and wake holds PD for 100 us at code 00000 with IBIAS from its own source. In PD the
bench's IBIAS source still delivers its 10 uA, into VSS.

The core passes the kit's DRC deck with zero errors and matches its schematic in LVS
(`signoff/orgel_core.toml`). The five planted faults are caught in the same run: C2 drawn
as two units (gain_ac_typical), C1 one unit short (model_gain_typical), SLOAD that also shifts
(logic_failures), the G2 boost switch on the wrong phase of BLANK (wake_error) and the
missing via under Cc's plate (LVS of the core). The datasheet (`doc/datasheet.rst`) gives
min, typical and max of every row from this run. The two mismatch rows are out of reach
after three recorded attempts (`doc/attempts/`, and the design notes), and the cold fast
case of Ig R is kept as a row. All three stay open in `signoff/pending` with their
reasons, with the two missed stretch rows. psrr misses its 40 dB by 0.07 dB at
ss_1v14_0c, and the next supply path (the gate of the nulling transistor MZ at VDD) is
named there. The fully differential version, whose locked rows are copied into
`signoff/orgel_trim_fd.limits.toml`, is not built yet and is listed there too. The
crossings of the ranges, run once outside CI with `make crossings`, are in
`doc/design_notes.rst`.

BLANK's switches SB1 and SB2 are single NMOS devices, so that nothing on INN or MID has a
gate or a well at VDD in normal operation. Their channel charge, which complementary
halves and dummies used to cancel, now reaches OUT when BLANK falls, and it sets
overload_blank_error and wake_error (2.5 and 2.3 mV at worst against 4 mV).

## Model

The real-number model (`model/orgel_trim_model.sv`) is the amplifier's own loop. It carries
the feedback network (C1, C2 and the pseudo-resistor's R at INN, so IN is AC-coupled and
its DC level never reaches OUT), an amplifier with its DC gain, two poles and a tanh slew
limit, and the output stage's second- and third-order terms inside the loop, so that the
loop divides them by its gain at each frequency. The model bench fits every parameter
from network, loop, step and tone runs on transistors at the same corner and holds the
model against them at 1 and 3 MHz and on a 0.3 V step. The datasheet gives its equations
and parameters.

## Trim

The tester runs the Tcl package in `tcl/orgel_trim` (`package require orgel_trim`). It
holds IN at the reference, waits a power-up time (1 ms by default, against 147 us of
settling at worst in the power-up bench on the extracted core, ss_1v14_0c, CI run on
4c7d2da), searches the five bits MSB first at 27 C and
1.2 V, keeps the closest of the found code and its neighbours, and verifies. A reading that
does not arrive within the reader time-out fails the trim like a garbled one. The procedure returns the code
of each die. The trim lives only in the register's flip-flops, so the chip must store the
code in non-volatile memory and load it after every reset. `doc/trim.rst` describes the
procedure, its reader protocol and its errors.

A tester's meter is noisier than ngspice, so the procedure can average several readings
at each code (`-readings N`, one by default). The settling wait still passes once per code
change, and each of the readings is checked as a single one would be. In a seeded die
model with 0.4 mV of reading noise, 28 of 200 dice fail verification with one reading and
none with 16 (test `noise-population` in `tests/trim.test`), so we recommend
`-readings 16` for such a meter. The CI bench keeps one reading.

The register bench (`benches/register.tcl`) puts the trim register on transistors in front
of the DAC at every corner. It reads the routed register's CDL netlist that `make register`
leaves in `build/flow/orgel_trim_ctrl.cdl`, which OpenROAD writes with `write_cdl` from the
flow's final database and the kit's standard-cell CDL (`flow/run.tcl`, the flow bench's
script). The routed netlist is taken rather than the synthesised one, because the flow adds
the clock tree, the port buffers and the hold repair, and those cells carry every code into
the DAC on the part. The deck includes the netlist unchanged with the kit's standard-cell
SPICE models and joins the register's ports in the order of its own `.SUBCKT` line, after
checking that every cell used has the same pins in the kit's CDL and SPICE library. The
wiring inside the register is left out, and each code line carries 20 fF of estimated wire
to the DAC. The netlist is a build product like the xschem netlists, and the bench reads no
result of another bench.

## Commands

    make             # netlists, draws the core and runs the benches at the typical corner, without mismatch
    make layout      # draws the core into build/gds/orgel_core.gds
    make layout-png  # renders doc/orgel_core_layout.png from a fresh GDS
    make crossings   # once, outside CI: short benches at the crossings of the ranges
    make sndr        # once, outside CI: SNDR and THD of the model at 1 and 3 MHz against amplitude (doc/datasheet_sndr.png)
    make plots       # once, outside CI: the datasheet's curves from fresh runs at the four corners
    make register    # the trim register through the OpenROAD flow, its CDL netlist into build/flow
    make lint        # Verilator on the register, the model and their testbenches
    make check       # what CI runs: the tests, then signoff run on each configuration in signoff/

The project needs these tools of the build machine, which are not part of this
repository: the sign-off command `signoff`, ngspice, xschem, Magic, KLayout and a Python
with the klayout module (`$PYTHON_EXE`, else `python3`) for the rule script, Icarus
Verilog and Verilator for the model and the register, OpenROAD-flow-scripts with its
ihp-sg13g2 platform (`$FLOW_HOME`, with OpenROAD and Yosys) for the register's flow, and
gnuplot (Debian package gnuplot-nox) for the datasheet's plots, and GNU time (Debian
package time) for the times that `make check` records of each signoff run. The last line
of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on `signoff/pending`. CI judges the verdict of each
configuration from its own log in `build/check/`.
