Trim mismatch, attempt 1: the first circuit
===========================================

Rows: trim_span_mismatch (24 mV or more) and trim_step_mismatch (0.8 mV or less), each
of 20 mismatch seeds at tt, 27 C and 1.2 V.

Circuit: replica pair of one M1 instance a side (w=22.5u l=0.5u ng=4), dV = VREF / 36
(one divider unit above the tap), eight reference copies, 4 um2 units (w=0.5u l=8u).

Run: ``make check`` on commit 47a0bfa (schematic with wire loads), and again as a design run,
``signoff sim signoff/orgel_trim.toml trimdac --corner tt --samples 20``, on commit f184ac7
with the drawn leaves' wire loads removed (the change committed in 829a465). Both runs
gave the same figures.

Result: span 22.11 to 26.61 mV (sigma 1.20 mV), 7 seeds below 24 mV. Largest step 0.918 mV
(sigma 0.057 mV), 12 seeds above 0.8 mV. The replica's offset (0.9 mV sigma against
12.5 mV of dV) scales every unit current and dominates both rows.
