Trim mismatch, attempt 3: units of four times the area
======================================================

Rows: trim_span_mismatch and trim_step_mismatch, 20 seeds at tt, 27 C and 1.2 V.

Change: on top of attempt 2, the 31 units and the 16 reference copies are drawn at four
times the area and the same W/L (w=1u l=16u), so a unit's current mismatch halves.

Run: design run, ``signoff sim signoff/orgel_trim.toml trimdac --corner tt --samples 20``,
and the locked trim rows at ss_1v14_85c and ff_1v26_85c.

Result: span 23.41 to 24.93 mV (sigma 0.44 mV), 8 seeds below 24 mV. Largest step
0.824 mV (sigma 0.015 mV), 9 seeds above 0.8 mV. The larger gates leak through MFILTER:
V(PLINE) - V(PREF) rose from 0.54 mV to 1.9 mV at tt and 3.5 mV at ff, the scale fell by
1.0% at tt and 1.8% at ff, and the locked trim_range_high fell to 11.88 mV at ff_1v26_85c.
The change was reverted.

Meeting both rows needs about 590 um2 a side in the replica and 150 times the unit area,
with a filter resistor lower by the same factor (design notes, Trim range and step over
mismatch), so the rows are out of reach in this architecture.
