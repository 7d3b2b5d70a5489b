Layout of orgel_core
====================

The core is drawn by ``layout/orgel_core.tcl``, a Magic script that places the kit's device
generators and the kit's ``sg13g2_inv_1`` cell, and writes ``build/gds/orgel_core.gds``
(``make layout``, about 4 s). It sources one file for each block (``bias.tcl``,
``stage1.tcl``, ``stage2.tcl``, ``comp.tcl`` and ``trimdac.tcl``). Each block file draws
its devices and local wiring into the one cell ``orgel_core`` inside a box of its own and
returns the rectangles where the top script joins it. The top script runs the wires
between the boxes, labels every port on metal and adds the EXTBlock layer over the
divider's rppd resistors, which Magic leaves out. No GDS is committed.

.. image:: orgel_core_layout.png

The picture is rendered from the built GDS by ``layout/render.py`` (``make layout-png``),
with implants and markers hidden.

Floorplan
---------

The core is 151.4 x 175.2 um (26,525 um2 of drawn area, the figure of signoff's lvs check).

- The trim DAC fills the lower half (151.1 x 89.5 um). From left to right it holds the
  divider with the replica pair above it, the LEGA and OUT1 pair, the difference mirrors
  over the switches and inverters, the unit array, and CFILTER with MFILTER.
- A 12 um channel above the DAC carries the wires from the DAC's top edge to the blocks
  above.
- Stage1 sits at the left edge, next to the INN port, so that INN stays short and far from
  OUT. Stage2 sits beside stage1 to keep OUT1 short, the compensation (MZ and Cc) above
  stage2, and the bias block in the upper right corner.
- OUT runs about 70 um on a 2 um Metal3 wire from Cc's bottom plate to the port at the
  right edge.

Mode devices
------------

The devices of BLANK and PD are drawn in the block scripts next to the devices that they
switch.

- Bias. A band at the bottom of the block holds the kit inverter for PD_N and one row with
  MSP (four 1 um fingers) and MSI, beside the trunk columns, so that MSP's drop stays next
  to the MN2 mirror. The pull-ups MPP and MPI share MPB's VDD well. MNR keeps its place,
  its gate line now on PD_N. Three trunk columns carry PBIAS_SINK, IPR_SINK and PD_N. The
  block is 58.2 x 40 um.
- DAC. Each bit's slice holds two abutting NOR2 cells (pitch 3.84 um), with PD on Metal4
  over their B inputs and rising in a column of its own beside the group tracks.
  MPDCASCODE, MPDREPLICAB and MPDREPLICAA sit on top of the mirror column. The wake timer
  is at the upper left: MWAKECHARGE in MCASBIAS's well, MWAKECAP in a U of substrate ties,
  MWAKERESET and the refresh NOR2 beside them on a WAKE_TIMER track of Metal3. MREFRESH
  lies across PREF and PLINE at MFILTER's source end, and MPDREF in its own well under the
  PREF bus.
- Compensation. MBO and the kit inverter for BLANK_N lie at the bottom of the block, MBS
  above them and MZ on top, 1 um higher than the rules need, which holds the BLANK line's
  coupling into MID near 0.5 fF (1.4 fF in the first cut). CB (cap_cmim, 36.5 um a side)
  has a box of its own right of stage2, over the channel above the DAC, with OUT under its
  bottom plate through a via row and CBT rising on Metal4.
- Ports. BLANK is at the top edge left of the compensation, PD at the bottom edge beside
  T0, and a second DAC port at the DAC's top edge takes PD up to the bias.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Pattern
   * - M1, M2 (input pair)
     - common centroid over two rows, crossed: D A B B A D above D B A A B D, in one
       n-well tied to TAIL
   * - M5 (tail)
     - one row of four with a dummy at each end, in its own VDD well
   * - M3, M4 (load mirror)
     - D M3 M4 M4 M3 D, each device drawn as two single-finger halves
   * - M6, M7 (second stage)
     - rows of 7 and 14 equal instances
   * - MRA, MRB (replica pair)
     - one 20-finger device in two-finger units, A B B A A B B A with a dummy unit at each
       end, in an n-well tied to REPLICA_TAIL
   * - MNA, MNB and MND, MNE (difference mirrors)
     - each pair in pieces, A B B A between dummies
   * - MUNIT, MREF (31 units, 16 reference copies)
     - one column of 47 places between two dummies. Unit place p belongs to the group of
       its lowest set bit, so the 16-unit group takes every other place, the 8-unit group
       every fourth, and so on. The reference copies are spread evenly between them, and
       every group has its centroid at the middle place.
   * - RTOP, RBOTTOM (divider)
     - 36 equal rppd units side by side with a dummy at each end, chained in a zigzag
   * - Cc
     - one cap_cmim beside stage2 with MZ next to it, the bottom plate (Metal5) on OUT
   * - CB
     - one cap_cmim of its own right of stage2, bottom plate on OUT as for Cc; its ratio to
       Cc sets only the loop in BLANK, so the two are not matched
   * - MSP, MSI
     - one row beside the trunk columns and the MN2 rows, not matched

Checks
------

Each of the following was run on the GDS of commit 1d78205.

- DRC: the kit's KLayout deck finds no violation (``signoff run signoff/orgel_core.toml
  --only drc,lvs``). Antenna and density rules are not run by signoff.
- LVS: Magic's extraction matches the hierarchical netlist of orgel_core and its five
  leaves (344 devices in the extraction, 222 after dummies and parallel halves are
  merged, 14 ports).
- LU.b and wide-metal spacing, measured by ``layout/rules.py``: the largest distance from
  N+ active outside an n-well to a substrate tie is 9.32 um (limit 20 um), and no space
  beside a wide line on Metal1 to Metal5 is below the rule. The core has no TopMetal2, so
  that rule is measured only in the script's tests.

Extracted wiring capacitance (capacitance only, ``signoff extract``):

=========  ==========  ======================================
Net        Total (fF)  Largest couplings (fF)
=========  ==========  ======================================
INN        25.4        TAIL 13.5, VREF 6.7, LEGA 4.1
OUT1       88.1        VSS 29.6, TAIL 26.0, LEGA 13.3
LEGA       65.0        TAIL 26.9, VSS 17.5, OUT1 13.3
OUT        118.6       VSS 55.6, VDD 41.7, CBT 8.8
PLINE      152.4       PREF 87.6, VDD 51.1, VSS 11.7
=========  ==========  ======================================

Known limits
------------

- The DAC's file is long (about 1,270 lines), because every one of its devices and
  their straps are written out, apart from the NOR2 slices.
- PLINE couples 87 fF to PREF across MFILTER, about 1.7% of CFILTER, so the filter passes
  that share of the reference's noise above its corner.
- There is unused area above stage1. The area right of stage2 now holds CB.
- OUT carries 34 fF more than before the modes, mostly CB's bottom plate over the VSS
  rail in the channel.
- Drawing one block alone (``ORGEL_BLOCK``, used by no target) no longer matches for the
  compensation, since CB is drawn by the top script, and never matched for the DAC, whose
  EXTBlock step runs only for the whole core.
