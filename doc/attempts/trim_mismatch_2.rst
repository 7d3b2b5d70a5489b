Trim mismatch, attempt 2: a larger replica and a doubled dV
===========================================================

Rows: trim_span_mismatch and trim_step_mismatch, 20 seeds at tt, 27 C and 1.2 V.

Change: the replica pair has four times the area at the same W/L and current
(w=45u l=1u ng=8 a side, 16 uA tail), dV is doubled to VREF / 18 (two divider units above
the tap), the reference diode has 16 unit copies, and MND, MNE and MCASCODE are doubled in
width for the doubled difference current.

Run: design run on the circuit of commit 829a465, ``signoff sim signoff/orgel_trim.toml
trimdac --corner tt --samples 20``, then the locked trim rows at ss_1v14_85c and
ff_1v26_85c.

Result: span 23.62 to 25.22 mV (sigma 0.46 mV), 6 seeds below 24 mV. Largest step
0.853 mV (sigma 0.020 mV), 17 seeds above 0.8 mV. The locked rows hold (-12.12, 12.32 and
0.795 mV at ss, -12.42, 12.09 and 0.796 mV at ff). The circuit keeps this change. The
units' own mismatch now sets the largest step. On the extracted core in ``make check``
the same rows gave 23.48 mV and 0.883 mV.
