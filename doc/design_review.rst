Design review: cases from a second reading of the plan
======================================================

Three cases were found by reading the plan and the specification side by side. Each was checked
with the shortest simulation that shows it; each holds for the plan, and each is now a row of the
project's own configuration (``signoff/ilorcn.toml``). Figures are from the schematic.

1. Noise figure at the low end of the IF band
---------------------------------------------

The 13 dB limit names no single IF, but the plan's noise bench gave one figure, at 5 MHz. With the
LO held static the two on switches of the quad act as a differential pair fed by the tail at IF
(the secondary shorts SA to SB there), so their flicker noise reaches the output and grows as the
IF falls. The case held: the nf bench now also prints ``nf_dsb_1mhz_db``, and the first cut gave
16.4 to 17.5 dB at 1 MHz against 11.6 to 12.4 dB at 5 MHz (``signoff sim signoff/ilorcn.toml nf
--corner NAME``); the on switches' flicker was 93 % of the IF-band output noise at 1 MHz, tt.
Row: ``noise_figure_1mhz`` (at most 13 dB at every corner). Status: built and fixed. The
switches were lengthened from 64u/0.13u to 128u/0.2u (their flicker at the IF falls ~1/L^2) and the
secondary lowered to 3.5 nH to keep resonator 2 tuned: 10.45 to 12.06 dB at 1 MHz (worst ss_cold),
met at every corner in the CI run of commit 746d3a8.

2. Wake-up counted at the first entry into the 1 % band
-------------------------------------------------------

A quantity can enter its band while fast-charge is on and be pushed out again when the switch
opens (its charge moves the tail line, which then decays through the high-value filter). The
measurement (``meas/ilorcn_meas.py wake``) takes the last time either the LNA current or the IF
common mode leaves its band, so a later excursion counts; a test plants exactly such a kick and
checks that the later time is reported (``tests/test_meas.py``). The wake-up window runs to
3.6 us, more than five filter time constants past the latest fast-charge release of the default
count. With FCN = 0 the fast-charge is too short and the front-end settles only at 1.15 us (tt),
after READY (0.40 us): the row below catches that. Rows: ``wakeup`` (locked) and
``ready_after_wake`` (``t_ready_us - t_wake_us >= 0``). Status: built; met at every corner with
the default FCN.

3. Nothing bounded how late READY may rise
------------------------------------------

The locked row limits only the analog wake-up; the project's row ``t_ready >= t_wake`` pushes
READY later and nothing pushed back. The wake-up bench now raises EN 1 ns after a CLK falling
edge (the synchroniser's longest case in the RTL since its clock gate is an AND gate) and a row
holds READY within 2 us of EN with the default FCN.
Row: ``ready_time`` (``t_ready_us <= 2.0`` at every corner). Status: built; met at every corner (1.100 us with FCN = 7 in the CI run of commit 746d3a8;
1.90 us with FCN = 15 at ss_cold, ``make fcn-sweep``). With the AND clock gate, 1.075 us at
every corner (``signoff sim signoff/ilorcn.toml wakeup --corner NAME``).
