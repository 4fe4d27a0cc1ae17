Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and its fix.
Every figure is from the schematic. Figures of the failing versions come from ngspice runs
of those versions at the three sign-off corners, made outside the benches and not kept.
Figures of the fixed design name their bench and come from the CI run of commit db24f08.

Core steps above 2% and spread wider than the range
----------------------------------------------------

The first core used 0.5/40 units for M1 and M2 with M1 as a plain diode, so that M1's
VGS stayed above 170 mV at fast_hot. The units then sat in moderate inversion and
v(rtop) rose with the current (3.1 UT at slow_cold, 4.0 UT at fast_hot). Every count
step came out between 2.08% and 2.58%, and the untrimmed current at fast_hot over
slow_cold was 3.17, wider than the 2.89 of the trim range.

Fix: 4/10 units deep in weak inversion, with M1's diode closed through a follower from
the cascode drain, so M1 and M2 keep 0.25 to 0.29 V of VDS while their VGS is only 70 to
170 mV. Steps are now 1.69% to 1.71% and the spread 2.44 (codes bench).

One-finger cascode upset the VDS match of M1 and M2
---------------------------------------------------

The M2 cascode was drawn as one 16 um finger, eight times the M1 cascode. Its source
sat 100 mV above the M1 cascode's instead of UT ln 8, because the wide finger reads a
lower threshold than the 2 um one, and M2 had 40 to 60 mV more VDS than M1.

Fix: eight 2 um fingers (ng=8). The two VDS now agree within 10 mV at every corner.

One-VGS follower left the M1 cascode in triode
----------------------------------------------

With a single follower between the cascode drain and vbn, the cascode drain sat only
0.18 V above ground at fast_hot and the M1 cascode had 5 mV across it.

Fix: a follower and a diode in series, so the cascode drain sits two VGS above vbn
(0.37 V at fast_hot, 0.68 V at slow_cold).

NMOS start-up injector leaked into vbp
--------------------------------------

A stacked pair of 0.5/1 NMOS injectors on vbp leaked 1.3 nA at fast_hot, which raised
the core current by 5.8%. A single sg13_lv_nmos at zero VGS and 1 V of VDS leaks about
1 nA at ff and 70 C almost whatever its size (0.15/10 leaked 1.1 nA), so a longer NMOS
does not help.

Fix: PMOS injectors driven by an active-low kick. Once the core runs, the vbp injector
sits at a VSG of -0.4 V and the start-up circuit carries 8.5 pA at fast_hot (startup
bench).

Start-up circuit released too late
----------------------------------

With a 0.3/60 sense device and 0.8 pF on the kick node, the kick was still partly on
after 500 us at slow_cold and held output 1 19% low.

Fix: a 0.5/10 sense device and 0.35 pF. The kick now releases within some tens of
microseconds of the core turning on, and output 1 settles in 218 us at slow_cold
(startup bench).

Mirror bank matching
--------------------

Sinks and reference of 1.5/106 gave a 30-seed sigma of 0.83% to 0.89% for outputs 2 to
4 against output 1, above the 0.8% aimed for. The sinks became 2.5/140, which also sit
closer to an inversion coefficient of 1. Their gate leakage at fast_hot (0.46 nA for the
five gates, from a run of the bank alone) now costs 1.3% of copy accuracy there.

Trim bench read the wrong count
-------------------------------

The first trim bench swept the supply and the output voltage at the last count the
procedure read, not at the count it kept, and reported output 1 1.7% low at tt. The
bench now sets the kept count before the sweep.

Operating points of the whole macro were slow
---------------------------------------------

Every operating point of the whole macro started with gmin stepping and took about
3 s, so a 64-count sweep took 3.5 minutes. The codes bench now sweeps the count as a DC
transfer curve, which starts each count from the last solution (45 s for 64 counts).
The Python benches take one operating point, then reload the deck with its node
voltages as nodesets, after which each reading converges directly. Each operating point
starts from the nodesets, so a trim that walks 15 or more counts away from them fell back
to gmin stepping at every reading (92 s for one fast_hot trim). The deck is now reseeded
with the latest solution whenever gmin stepping was needed, and the same trim takes 46 s.

A signoff check on the core bench refused a change of 0.3 mV in the cascode bias against
a 15 mV limit, as a figure that seemed to lack its unit's prefix. The figure is real, so
the bench lists it under as_printed.
