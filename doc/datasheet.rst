orgel-trim datasheet
====================

orgel-trim is an inverting capacitive-feedback amplifier with a closed-loop gain of -2,
built as a hard macro on IHP SG13G2 at 1.2 V. It drives the 2 pF sampling capacitor of a
column ADC in an ultrasound receive chip. The input is AC-coupled through C1 = 2 pF, C2 =
1 pF closes the loop, and a balanced MOS pseudo-resistor across C2 holds OUT at the 0.45 V
reference. A 5-bit current trim DAC in the first-stage load moves the input-referred
offset in steps of about 0.78 mV over more than plus and minus 12 mV, so the tester can
put OUT's DC level on the reference. The DAC's unit current comes from a replica of the
input pair, so the step is a resistor ratio times VREF at every process and temperature.
A serial register (orgel_trim_ctrl) holds the code.

The amplifier is a two-stage Miller OTA (PMOS pair, NMOS mirror load, NMOS common-source
second stage) with a nulling transistor in series with Cc. The core (bias, both stages,
the compensation and the DAC) is drawn and extracted. The feedback network stays a
schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - IBIAS
     - input
     - bias current into the macro, 10 uA
   * - VREF
     - input
     - reference, 0.45 V from the host chip's buffer (1 kohm and 100 pF in the benches)
   * - IN
     - input
     - signal input, through C1 to the amplifier's inverting node
   * - OUT
     - output
     - amplifier output, rests at VREF plus the trimmed offset, 2 pF load
   * - BLANK
     - input
     - active high, 1.2 V CMOS: resets the feedback network around a transmit burst
   * - PD
     - input
     - active high, 1.2 V CMOS: powers the macro down between lines, the trim code is kept
   * - RST_N
     - input
     - asynchronous reset of the trim register, active low, sets CODE to 10000
   * - SCLK
     - input
     - serial clock, 50 MHz or less
   * - SDI
     - input
     - serial data, MSB first, taken at the rising SCLK edge
   * - SLOAD
     - input
     - high at a rising SCLK edge copies the shift register into CODE and does not shift
   * - SDO
     - output
     - MSB of the shift register, for readback

Trim interface
--------------

The tester shifts five bits into SDI, MSB first, one at each rising SCLK edge, then holds
SLOAD high for one rising edge. CODE drives the DAC's bits T4 to T0 directly. SDO shows the
shift register's MSB, so after five more shifts the tester reads back the word it sent.
RST_N sets CODE and the shift register to mid-scale (10000) at once, so SDO reads 1 after
a reset and a load with nothing shifted keeps mid-scale. The code lives only in the
register, so the chip must store each die's code and load it after every reset.

The register was taken through the kit's OpenROAD flow with SCLK at 50 MHz, the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate (``flow/run.tcl``). Its
timing holds with these tester conditions, which the flow's constraints state:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - SCLK period
     - 20 ns or more (50 MHz)
   * - SDI, SLOAD and RST_N settled
     - by 12 ns after a rising SCLK edge, that is 2 ns after the falling edge
   * - SDI, SLOAD and RST_N held
     - 1 ns or more after a rising SCLK edge
   * - SDO valid
     - 5 ns before the next rising SCLK edge
   * - RST_N released
     - with SCLK idle

The worst setup and hold slacks and the routing violations are in the electrical table
(rows flow_setup_slack, flow_hold_slack and flow_violations). The register bench checks
the routed register on transistors in front of the DAC at every corner (rows
register_code_error to register_reload).

The trim procedure (``doc/trim.rst``) holds IN at the reference, waits 1 ms after power-up,
searches the bits MSB first at 27 C and 1.2 V and verifies the result. It waits six R C2
time constants after each code change.

Modes
-----

BLANK and PD are active-high 1.2 V CMOS inputs, low in normal operation.

While BLANK is high, SB1 shorts INN to OUT and SB2 ties the pseudo-resistor's midpoint
to OUT (both single NMOS switches), the section nodes are tied to their rest, and 2 pF of extra Miller capacitance
keeps the loop's crossover near its normal value. The core then follows VREF, the burst's
current through C1 flows into the output stage, and OUT sits at VREF plus the trimmed
offset. When BLANK falls, the switches' charge shifts OUT by 1.7 to 2.5 mV 0.5 us later,
which decays with R C2.

While PD is high, the macro takes no bias current from VDD. IBIAS keeps flowing into VSS,
the trim register keeps its code, and OUT is not defined. The two bias lines that set the
offset (NBIAS and the DAC's filtered line PLINE) are charged only in normal operation;
PD holds them, and they droop. The first-echo timing below holds for a PD of up to 100 us
that follows normal operation (wake bench). A wake after a power-up with PD high, or
after a PD much longer than 100 us, fails it: PLINE, which CFILTER ties to VDD, is still
away from its level when BLANK falls. Hence the power-up and power-down rows below.

The chip must keep this timing:

.. list-table::
   :header-rows: 1

   * - Sequence
     - Timing
   * - transmit burst
     - BLANK rises 0.5 us or more before the burst and falls 0.2 us or more after it
   * - power-up
     - PD stays low for 1 ms or more after the supply comes up
   * - power-down
     - BLANK rises with or before PD and stays high through PD; PD lasts 100 us or less
       and follows normal operation
   * - wake
     - PD falls with BLANK high, and BLANK falls 2 us or more after PD
   * - first echo
     - OUT is within 4 mV of its rest from 0.5 us after BLANK falls

Figures of the extracted core from the CI run on commit 875b634, worst of the four
corners:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Corner
     - Bench
   * - largest OUT error from 0.5 to 20 us after BLANK, 2 us burst of 0.8 V at 5 MHz
     - 2.51 mV (limit 4 mV)
     - ff_1v26_85c
     - overload
   * - same burst without BLANK, OUT error 5 us after it
     - 210 mV (stretch goal 4 mV)
     - ff_1v26_85c
     - overload
   * - loop phase margin with BLANK high
     - 60.5 deg (limit 45 deg)
     - ff_1v26_85c
     - loop_blank
   * - VDD current in PD
     - 0.26 uA (limit 10 uA)
     - ff_1v26_85c
     - wake
   * - largest OUT error from 3 to 20 us after PD falls, 100 us of PD after normal
       operation, code 00000
     - 2.34 mV (limit 4 mV)
     - tt
     - wake

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - IBIAS
     -
     - 10
     -
     - uA
   * - VREF
     -
     - 0.45
     -
     - V
   * - Load on OUT
     -
     - 2
     -
     - pF
   * - Source resistance at IN
     -
     - 500
     -
     - ohm
   * - Output swing, tone (design range)
     - 0.25
     -
     - 0.65
     - V
   * - Output swing, step (design range)
     - 0.2
     -
     - 0.7
     - V

The corners are tt (1.2 V, 27 C), ss_1v14_0c, ss_1v14_85c (slow MOS, wcs resistors and
capacitors) and ff_1v26_85c (fast MOS, bcs resistors and capacitors). The crossings of
these ranges were run once outside CI (``make crossings``, design notes).

Electrical characteristics
--------------------------

Min and max are taken over the four corners, or over the mismatch samples where a row has
them, and Typ is the tt figure, or the mean of the samples at tt. A row whose condition
names a temperature and supply (the trim rows at 27 C and 1.2 V, Ig R at 0 C) runs there at
each process corner. Source "extraction" is the extracted core (capacitance only) with the
feedback network's schematic and its estimated wire loads. "model" is the real-number
SystemVerilog model with parameters from block runs at the same corner, "logic
simulation" the register and the model in Icarus, and "routed register" the flow's final
reports. The table is generated from the run that it names. Rows of the specification
that stay unmet are listed under Known limits.

.. include:: datasheet_figures.rst

Typical curves
--------------

The curves are rendered by ``doc/plots/datasheet.tcl`` (``make plots``) from fresh runs
of the ac, noise and trimdac benches on the extracted core at the four corners, and by
``make sndr`` from the model at tt. The commit of each is given in the design notes.

.. image:: datasheet_response.png

Closed-loop response from the 500 ohm source to OUT. The rise below 300 kHz comes from
the feedback network, where the pseudo-resistor and the capacitors at its midpoint take
over from C2.

.. image:: datasheet_noise.png

Output noise density.

.. image:: datasheet_offset.png

Input-referred offset against the trim code at 27 C and 1.2 V.

.. image:: datasheet_sndr.png

SNDR and THD of the model against output amplitude at 1 MHz and at 3 MHz, noise
integrated from 100 kHz to 20 MHz (``make sndr`` on commit 12959db, the model fitted on
the extracted core at tt). At 1 MHz SNDR is 26.4 dB at 10 mVpp, 58.2 dB at the
specification's 0.4 Vpp and 60.9 dB at its highest, at 0.7 Vpp. At 3 MHz the loop gain
at the harmonics is lower, THD is about 9.5 dB higher, and SNDR peaks at 56.6 dB at
0.4 Vpp. Below that the output noise of 168 uVrms sets it. Above 0.8 Vpp OUT reaches its
lower swing limit, 0.44 V below its rest level, and SNDR falls to 25.5 dB at 1 Vpp.

Real-number model
-----------------

``model/orgel_trim_model.sv`` models the macro for the chip's simulations as its own loop,
stepped every 0.1 ns. Voltages are deviations from the rest of the present code, vref +
offset_CODE, and Q is the charge held on INN. Each step evaluates, in order:

.. list-table::
   :header-rows: 1

   * - State
     - Equation
   * - charge at INN
     - INN = (Q + c1 IN + c2 OUT) / (c1 + c2 + cin)
   * - input pair
     - drive = a0 (en - INN), en the input noise
   * - first pole and slew
     - dx1/dt = S tanh(2 pi p1 (drive - x1) / S), S = slew_rise or slew_fall
   * - second pole
     - dx2/dt = 2 pi p2 (x1 - x2)
   * - output stage
     - OUT = vref + offset_CODE + x2 + a2 x2^2 + a3 x2^3, within swing_low and swing_high
   * - pseudo-resistor
     - dQ/dt = (OUT - INN) / r

The loop gain is T(f) = a0 beta / ((1 + j f / p1) (1 + j f / p2)) with beta = c2 / (c1 +
c2 + cin). The closed-loop gain is -(c1 / c2) T / (1 + T), the output stage's harmonics
are divided by 1 + T at their own frequency, and the network's high-pass corner is
1 / (2 pi r c2). A run that starts with IN off the reference starts at rest, and a CODE
with an unknown bit gives NaN. A code change moves the rest at once, while the circuit
settles with the network's corner.

While BLANK is high the model holds C1 on IN and OUT at its rest plus blank_shift. When
BLANK falls, Q takes the release step, so OUT starts release_step off its rest and
returns with r c2. PD gives NaN, and so does an unknown BLANK or PD. After PD, OUT stays
NaN until BLANK is high 2 us after PD fell, so a chip simulation that breaks the wake
sequence reads an undefined output.

Every parameter comes from a block run at the same corner in the model bench. Values
from the design run of the model bench at tt on the working tree after commit abe0cc5
(model of commit 1e76fd9, extracted core and the feedback network's schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Source run
   * - c1, c2
     - 1.499 pF, 0.748 pF
     - ac of orgel_feedback alone at 1 MHz, INN held, current into INN from IN and OUT
   * - cin
     - 0.181 pF
     - c2 / beta - c1 - c2, beta = V(INN) / V(OUT) at 1 MHz in the loop run
   * - r
     - 11.2 Mohm
     - 1 / (2 pi f c2), f the -3 dB corner of the closed loop's ac run from IN (19.1 kHz)
   * - a0
     - 463.8
     - V(OUTA) / V(INN) at 1 kHz in the loop run (Tian's method at OUT)
   * - p1, p2
     - 219 kHz, 103.7 MHz
     - fit of the two-pole T to the loop run from 500 kHz to 60 MHz
   * - slew_rise, slew_fall
     - 56.6 V/us, 77.1 V/us
     - bisection until the model's 0.5 V step gives the step run's 20 to 80% slopes
   * - a2, a3
     - 0.0509 1/V, -0.0525 1/V^2
     - scaled until the model's 1 MHz, 0.2 Vpp tone gives the transistors' H2 and H3
   * - noise_density
     - 12.0 nV/rtHz at the amplifier's input
     - .noise from 100 kHz to 20 MHz (168.5 uVrms at OUT), through T / (beta (1 + T))
   * - swing_low, swing_high
     - 0.010 V, 1.200 V
     - the BLANK run's last 400 ns, OUT driven into each rail
   * - offset_0 to offset_31
     - -12.918 mV to +11.572 mV
     - DC sweeps of the codes on one die
   * - vref, timestep
     - 0.45 V, 0.1 ns
     - the reference source, and the model's own step
   * - blank_shift, release_step
     - 0.183 mV, 0.150 mV
     - a 2.7 us BLANK with IN on the reference (model_blank.sp): OUT in BLANK less its
       rest, and OUT 0.5 us after the release less its rest, taken back with r c2. Design
       run on the schematic of every cell on commit f6a021c

At every corner the model is held against the transistors (electrical table): THD at
1 MHz and at 3 MHz within 3 dB, its gain within -2.04 to -1.96, its rest unmoved by IN's
DC level within 1 mV, and the slope of a 0.3 V step within 10%. The equations, the fit
and the figures at each corner are in ``doc/design_notes.rst``.

Layout
------

.. image:: orgel_core_layout.png

The drawn core is 151.4 x 175.2 um (26,525 um2, signoff's lvs check in the CI run on
commit 875b634), passes the kit's DRC deck with zero errors and matches its
schematic.
``doc/layout.rst`` has the floorplan and the matching patterns.

Known limits
------------

- Range and step over mismatch: on 20 seeds at tt the span falls to 22.98 mV against
  24 mV and the largest step reaches 0.869 mV against 0.8 mV. Three recorded attempts
  (``doc/attempts/``) show that meeting both needs far more replica and unit area.
- Ig R at fast process, 1.26 V and 0 C reads 0.47 mV against 0.3 mV. The trim at 27 C
  cancels it, so the trimmed output moves only by its drift.
- PSRR at 1 MHz is 39.94 dB at ss_1v14_0c against the 40 dB stretch goal (40.46 to
  40.67 dB at the other corners). BLANK's switches are single NMOS devices, so no gate or
  well on INN or MID sits at VDD, and the next supply path is the gate of the nulling
  transistor MZ, which is tied to VDD.
- The release of BLANK leaves the switches' channel charge on INN and MID, which moves OUT
  by up to 2.5 mV 0.5 us after BLANK falls and decays with R C2.
- Without BLANK, a 0.8 V burst at IN leaves OUT up to 210 mV off its rest 5 us later
  (stretch row overload_free_error). The chip must raise BLANK around every burst.
