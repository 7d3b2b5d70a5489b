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

The core is 148.6 x 175.2 um (26,036 um2 of drawn area, the figure of signoff's lvs check).

- The trim DAC fills the lower half (148.6 x 89.5 um). From left to right it holds the
  divider with the replica pair above it, the LEGA and OUT1 pair, the difference mirrors
  over the switches and inverters, the unit array, and CFILTER with MFILTER.
- A 12 um channel above the DAC carries the wires from the DAC's top edge to the blocks
  above.
- Stage1 sits at the left edge, next to the INN port, so that INN stays short and far from
  OUT. Stage2 sits beside stage1 to keep OUT1 short, the compensation (MZ and Cc) above
  stage2, and the bias block in the upper right corner.
- OUT runs about 70 um on a 2 um Metal3 wire from Cc's bottom plate to the port at the
  right edge.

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

Checks
------

Each of the following was run on the GDS of commit ca554e0.

- DRC: the kit's KLayout deck finds no violation (``signoff run signoff/orgel_core.toml
  --only drc,lvs``). Antenna and density rules are not run by signoff.
- LVS: Magic's extraction matches the hierarchical netlist of orgel_core and its five
  leaves (286 devices in the extraction, 167 after dummies and parallel halves are
  merged, 12 ports).
- LU.b and wide-metal spacing, measured by ``layout/rules.py``: the largest distance from
  N+ active outside an n-well to a substrate tie is 9.33 um (limit 20 um), and no space
  beside a wide line on Metal1 to Metal5 is below the rule. The core has no TopMetal2, so
  that rule is measured only in the script's tests.

Extracted wiring capacitance (capacitance only, ``signoff extract``):

=========  ==========  ======================================
Net        Total (fF)  Largest couplings (fF)
=========  ==========  ======================================
INN        25.4        TAIL 13.5, VREF 6.7, LEGA 4.1
OUT1       86.7        VSS 30.4, TAIL 26.0, LEGA 13.0
LEGA       64.4        TAIL 26.9, VSS 17.5, OUT1 13.0
OUT        85.1        VDD 39.3, VSS 33.9, PBIAS 6.6
PLINE      150.7       PREF 87.1, VDD 51.2, VSS 11.0
=========  ==========  ======================================

Known limits
------------

- The DAC's file is long (about 1,000 lines), because every one of its 100 devices and
  their straps are written out.
- PLINE couples 87 fF to PREF across MFILTER, about 1.7% of CFILTER, so the filter passes
  that share of the reference's noise above its corner.
- There is unused area above stage1 and to the right of stage2.
