Design notes
============

These notes keep every design failure met so far, with its cause and the fix, and the run-time
measurements that size the long benches. Figures come from schematic runs in ngspice 45 on the
sky130A models; each names its run.

Ring oscillator and restorer
----------------------------

Rest frequency against ring gain
   With 13 um² of gate a stage the ring reached K_v = 5 kHz/nA but rested at 1.55 MHz at tt.
   The ring's f(I) is sublinear (f grows as about I^0.83, because the rail and the gate capacitance
   both rise with current), so K_v is only about 0.83·f/I, and 1.0 MHz with 5 kHz/nA is not
   possible at 250 nA. The long channel runs cost time in proportion to the ring frequency, so we
   went back to 24 um² a stage (1.02 to 1.03 MHz at tt in the ``vco`` bench, run with
   ``signoff sim ... vco --corner tt``) and raised the DAC unit to 3.75 nA and the damping unit
   to 1.25 nA, which keeps ω0 = 2·K_v·I_u near 2π·4 kHz with K_v near 3.3 kHz/nA.

Ring gain is not linear over the trim range
   K_v is 14 to 16% above its rest value at 0.5·I_r (block runs of the pair with ideal sinks),
   against ±10% in the plan. This follows from the same sublinearity and is not fixed. The trim
   search measures the step gain at the code it picks, so the centre is still set from the real gain.

Cross-coupled level shifter drew 0.93 uA
   Adjacent ring phases are both low for a whole stage delay, and the ring's edges take about
   100 ns, so the shifter's pfets fought its nfets for that long. Weak cross-coupled nfets
   (0.42/8 to 0.42/20) still drew 1 to 2 uA. The restorer is now a window circuit: five nodes,
   each pulled up while two phases two stages apart are both low and pulled down by the window
   four delays later, so pull-up and pull-down never overlap.

Window pfets oscillated on their own at fast
   Low-Vt pfets of 0.42/0.35 leak about 0.25 uA at zero gate drive at ff and 70 C, and the five
   window nodes ran as a ring of their own at 12 to 26 MHz. L = 1 cuts the leakage to a few nA.
   Standard-Vt and high-Vt pfets did not switch at all at the 0.57 to 0.62 V rail.

Rest frequency over the corners
   On the extracted pair, with the raised bias, the ``vco`` bench at trim code 8 gives a lowest
   ring of 1.003 MHz at tt, 0.876 MHz at slow (ratio to tt 0.867) and 0.999 MHz at fast (0.996),
   and the ``vco_gain`` bench a worst gain ratio of 0.907 at slow and 0.967 at fast (2.75 kHz/nA
   at tt), all in ``signoff run`` of the commit that drew the pair.

Crossings
   ``make crossings`` runs the ``vco``, ``startup`` and ``model`` benches once at five crossings
   of the corners. On the extracted pair with the raised bias and the four-inverter restorer
   (``make crossings JOBS=3``, 20 minutes on three cores while other runs shared the machine),
   every ring oscillates at rest and at both overload extremes, the bias starts, and the model
   picks a code with a spare at each end:

   ================================  =======  ======  ========  ========  ====  ========  ========
   Crossing                          Lowest   Ratio   Start-up  Copy      Code  Low ring  Least
                                     ring     to tt             sink Vds        at the    cascode
                                                                                extreme
   ================================  =======  ======  ========  ========  ====  ========  ========
   ss, 1.4 V, 70 C, passives high    0.900    0.786   50.7 us   0.43 V    12    0.154     0.32 V
   ss, 1.8 V, 0 C                    1.067    0.937   38.4 us   0.50 V    5     0.158     0.54 V
   ff, 1.4 V, 70 C                   1.162    1.020   40.8 us   0.58 V    3     0.198     0.39 V
   ss, 1.4 V, 0 C, passives low      1.266    1.114   35.7 us   0.084 V   2     0.244     0.13 V
   ff, 1.8 V, 70 C, passives high    0.881    0.774   47.1 us   1.00 V    10    0.120     0.77 V
   ================================  =======  ======  ========  ========  ====  ========  ========

   Frequencies are in MHz. The resistor sets the bias current, so the passives move the rest
   frequency more than the transistors do, and with passives high the ratio falls below the 0.83
   of the plan's spread budget, which the trim still takes back. The model's centre at the picked
   code lies within 2% of 4 kHz at every crossing and its framed selectivity at octave setting 1
   reads 25.1 to 25.4 dB. The restored clock's slowest edge is at most 0.10 of the kit buffer's
   limit at rest and 0.15 at the low extreme (ff, 1.4 V, 70 C). With passives low at ss the copy
   sink of the bias has only 84 mV across it, about 3.6 kT/q (98 mV before the bias was raised),
   and the cascodes keep 0.13 V at the high extreme. Those two are the thinnest margins of the
   crossings and are not rows.

   Before the bias was raised, the ``ringdown`` bench at the two passive crossings took code 15,
   the last one, with passives high (3.911 kHz, Q 3.10) and code 5 with passives low (3.877 kHz,
   Q 3.07), and ss, 1.4 V, 70 C was never run. The ring-down was not run at the crossings this
   time.

The pull between the halves was the solver's
   The two rings of a pair seemed to lock to one frequency when their currents differed by less
   than about 0.25 nA, and a shared starving gate fed by summing-node ripple looked like the path.
   A cascode on the starving devices did not change it. We then ran pair A alone at tt with a
   2 nA difference between its halves and read the beat's rate over one beat cycle, which swings
   by twice the pulling strength. At reltol 1e-3 it swung by ±590 Hz with the cascode and ±420 Hz
   without, at 1e-4 by ±120 Hz, and at 1e-5 by ±27 and ±20 Hz, about a hundredth of a nanoampere
   in current. The pull was the integration error of the default tolerance, not the circuit. The
   ``lock`` run (``make pair-lock``) steps pair A's difference through −0.5, −0.12, +0.12 and
   +0.5 nA in the VCO fixture at reltol 1e-5 and prints the gain across zero over the gain of the
   outer steps. On the schematic, with the DACs at code 0 (before the units were parked, see
   below), it read 0.99 at tt, 0.98 at slow and 0.95 at fast, so no dead band is left. At the
   default tolerance the same run had read 0.21 at tt. It takes about 25 CPU minutes a corner
   (31 minutes of wall time for the three corners on three cores), so it stays outside CI. The
   channel runs keep reltol 1e-3, where the solver's pull is about a thirtieth of a DAC unit.

Cascode on the starving devices
   Each ring's starving device now has a low-Vt cascode whose gate is the pair's ibias node. Its
   diode sits on the starving diode, so the pair still takes a single current. The cascode was
   meant for the lock above and stays because it holds the starving drains about 70 mV below the
   starving gate while the summing node moves, so the DAC and transconductor currents reach the
   ring rather than the sink's output conductance. At the overload extremes (below), where a ring
   takes 1.85 times its rest current at slow, the ``vco`` bench prints at least 0.18 V across each
   cascode at slow (extracted pair).

Pair mismatch set by the starving devices
   With the sign-magnitude DACs the starving devices carry 190 of pair A's 250 nA and all of
   pair B's, so their mismatch is the pair's. Four fingers of 1/10 (40 um²) gave 1.36% sigma a
   pair and a worst of 3.21% in 30 samples (``mismatch`` bench at slow, schematic). Fingers of
   2/20 brought pair B to 0.57%, but pair A stayed at 1.00%, because the transconductor's two
   tails (2 units of 1/8 each) and its 8 um² input pair set 60 nA of each ring's current apart.
   Tails of 2/16 units and a 32 um² input pair bring both pairs to 0.57% and the worst of 30
   samples to 1.49%.

Restorer power over budget
   The four restorers drew about 0.96 uA at tt, 1.8 V and code 15 in block runs at the earlier
   1.55 MHz sizing, against 0.7 uA in the plan, most of it the 59 fF clock load at the ring rate.
   Each restorer now drives one kit clock buffer (about 2 fF) through 5 fF of wire, and its
   second phase is gone with the latch counters, so the ``power`` bench at tt, 1.8 V and code 15
   gives 4.14 uW of analog power, against 5.50 uW with the latch counters and 5.4 uW in the plan.

Analog power at half the ring current
   The channel drew 7.44 uW from vdda at tt, 1.8 V and code 15 (``power`` bench, extracted pair),
   against 4.2 uW in the plan. A schematic run of the same case with a meter on every block
   (150 us, mean over the last 50 us) put 1.79 uA in the four rings, 0.42 uA in the restorers,
   0.66 uA in the DACs, 0.70 uA in the bias (0.33 in its core, 0.37 in its six outputs) and
   0.22 uA in the transconductor. Every ring current, DAC unit and transconductor current follows
   from the ring's node capacitance at a given rest frequency, so we cut that first. The window
   gates and about 10 fF of wiring on each phase stay as they were, so the gate area has to fall
   by more than the current. In block runs at tt with a fixed sink and 10 fF on each phase, the
   old ring (24 um² a stage) ran at 1.24 MHz on 350 nA, one of 13.2 um² at 1.18 MHz on 210 nA
   and one of 10.8 um² at 1.16 MHz on 175 nA, and the ring's gain rose from 2.9 kHz/nA to about
   twice that.

   A first cut to 0.6 of the current (13.2 um², DAC references and igm at 21 units) gave 4.91 uW
   in the ``power`` bench, but a worst pair mismatch of 2.62% (see "Pair mismatch at the lower
   current"). The ring now takes 152 bias units instead of 300 on 10.8 um² of gate a stage, the
   DAC references and igm take 18 units instead of 36 (iaa 6 instead of 12), and the
   transconductor's degeneration went from 2.1 to 4.35 Mohm, meant to halve G_m with the tails
   and keep the counts per volt (it cut them by 17%, see "Transconductor gain at half the
   current"). Twice the bias resistor with half its copy and core units takes the
   bias core from 0.33 to 0.22 uA. The same schematic run then gave 0.91 uA in the rings,
   0.43 uA in the restorers, 0.34 uA in the DACs, 0.41 uA in the bias (0.22 in its core) and
   0.11 uA in the transconductor, 3.95 uW in all, and the ``power`` bench on the extracted pair
   4.48 uW. That is still 0.28 uW over the plan. The restorers are twice their budget and the
   bias with the transconductor takes 0.52 uA against 0.4 uA. The extraction adds 2.9 to 5.4 fF
   of wiring to each of the eight switching nodes of a restorer, about as much again as the
   devices, which is most of the 0.53 uW between the schematic and the extracted run.

   A third cut, to 0.42 of the current (9 um² a stage, DAC units of 15), was taken only as far as
   block runs: the pair alone at slow gave 0.63% rms mismatch over 30 samples against 0.54% at
   half the current, which on the ratio of the two ``mismatch`` runs points to about 2.1% in the
   bench, past the 2.0% that keeps a point of margin. With 6/20 fingers one of the 30 samples read
   6.1% and the rest about as before, which we did not follow up.

   On the extracted pair with the other blocks on their schematics (``signoff sim ... BENCH
   --corner ...``, one bench and corner at a time), the lowest ring rests at 1.093, 0.970 and
   1.087 MHz at tt, slow and fast (code 8), the ring gain is 5.07 kHz/nA at tt with a worst ratio
   of 0.908 at slow and 0.977 at fast, and the model picks codes 4, 10 and 4. The ring-down at tt
   (code 4) reads 3.909 kHz and Q 3.04, 1.36% below the model, and at slow (code 10, reltol
   1e-4) 3.912 kHz and Q 3.06, 2.33% below it. The restored clock's slowest edge
   stays at most 0.11 of the kit buffer's limit at rest and 0.13 at the low extreme, the cascodes
   keep at least 0.23 V at the high extreme, and the bias settles in 30 us at slow and 26 us at
   fast. The model's spur margin at octave setting 8 came down to 40.08, 40.62 and 40.01 dB at tt,
   slow and fast, against 41.7, 43.1 and 42.0 dB before, which leaves almost nothing on that
   stretch row; we have not looked for the cause.

Transconductor gain at half the current
   With the degeneration doubled to 4.35 Mohm, the clean-clone CI run of commit cab9c1c met every
   row but the stretch row on the model's spur margin at octave setting 8, which read 39.91, 40.89
   and 39.69 dB at tt, slow and fast against 41.7, 43.1 and 42.0 dB before. The full-scale centre
   tone had fallen from about 15 to 12.4 counts (energy 39,092 against about 57,600), while the
   spur stayed where it was in counts. We did not find which part of G_m/(2·I_AA) moved, as the
   model's DAC unit at the same code had halved exactly. Strips of 800 um (3.0 Mohm) instead of
   1160 um brought the tone back to 15.1 counts (energy 58,313) and the spur margin to 43.1 dB at
   tt and fast (``signoff sim ... model``); 740 um gave 16 counts and 42.5 dB at tt.

Pair mismatch at the lower current
   At 0.6 of the current, with each starving finger two 1.55/13 devices in series (the same
   40 um² and inversion level, see "Starving fingers past the kit's longest model"), the
   ``mismatch`` bench at slow gave a worst of 2.62% against 1.90% in the clean-clone CI run of the
   old ring. Block runs of one pair at slow with a fixed sink, over the same 30 samples, put the
   cause in the starving fingers and not in the smaller ring: rms 0.68% for the old pair, 0.85%
   for the new ring on series fingers, 0.83% for the old ring on series fingers and 0.75% for the
   new ring on single 2/20 fingers. Fingers of 3/20 gave 0.63% and 4/20 gave 0.54% at half the
   current, so the pair now has four 4/20 fingers a ring (320 um²) and a 4/20 reference finger.
   The ``mismatch`` bench then gave a worst of 1.82% (0.39% sigma over the samples).

Restorer current is its own load
   The four restorers' current hardly follows the ring's, because it is the charge of their own
   nodes at the ring rate. In a block run of one ring and its restorer at tt, 1.8 V and 1.4 MHz
   with a meter on each stage, the five window nodes drew 26 nA, the first inverter 19 nA, the
   next two 6 nA each and the output stage, which drives the kit clock buffer, 16 nA. Longer first
   inverters (L = 1 and 2) drew 74 and 94 nA in all against 73 nA, because their gates load a0,
   and minimum-length ones 121 nA in crowbar current. A high-Vt pfet in the first inverter is
   nearly off before a0 is half-way up, which took that stage from 19 to 14 nA and the restorer to
   67 nA, but the kit's high-Vt pfet of 0.42 by 0.45 to 0.6 um fails ngspice's parameter check in
   the ss models (negative Dsub and Pclm), and the sign-off decks skip that check, so it would
   have run at slow on a broken model. We kept the standard pfet. The rest is the full-swing
   charge of about 26 fF a cycle, which a restorer of this kind cannot shed, so the restorers stay
   over their budget.

Restored clock edge into the logic
   The ``vco`` bench prints the 20 to 80% rise and fall of every restored clock at the input of
   its kit clock buffer, against the buffer's maximum input transition in the Liberty nearest the
   corner (1.5 ns at tt and fast, 10 ns at slow). The rise is the slow edge. a0 rises only as fast
   as the starved ring falls, and the first inverter is 0.5 um long to keep its crowbar current
   small, so b falls over about 10 ns. With one more inverter after b, the clock rose in 0.79 ns
   at tt on the schematic, but in 1.42 ns at tt, 3.50 ns at slow and 0.60 ns at fast on the
   extracted pair (clean-clone CI run of commit 103b63e), because the drawn wiring on a0 and b
   slows both nodes. At tt that was within 0.08 ns of the limit, about the 5% by which the
   measurement moves with the solver's time steps.

   Two more inverters now follow b, so the edge is sharpened a stage at a time, and clk still
   rises with a0 after four inversions. The second inverter is 0.5 um long like the first, because
   its input is just as slow and a shorter one drew more crowbar current. The last two are minimum
   size. Each ring phase still drives the same two window gates, so the rings are loaded as before. On the extracted pair the slowest rise is
   now 0.16 ns at tt, 0.28 ns at slow and 0.12 ns at fast, and the falls are 0.07 to 0.18 ns
   (``signoff sim ... vco --corner tt,slow,fast`` of the commit that added the inverters). The
   rest frequencies moved by less than 0.2% at every corner.

   The ``power`` bench at tt, 1.8 V and code 15 (``signoff sim ... power --corner tt``, extracted
   pair) then read 6.41 uW against 6.28 uW before. Most of that difference comes from the
   fixture's trtol of 20, whose 20 ns steps cross the new sub-nanosecond edges. A 40 us run of the
   extracted pair alone, fed from a kit mirror at about the code-15 current, at tt, 1.8 V and
   trtol 1, with the restorers on a supply of their own, put the pair's two restorers at 312 nA
   against 307 nA before, so each one draws about 3 nA more. At trtol 20 the same run read 316
   against 281 nA.

   At the fixture's trtol of 20 the solver steps across such an edge in about 12 ns, so the bench takes the edges
   from separate runs at trtol 1 (see "Clock-edge run too short for a slow ring"), which read 6%
   above a run with a 20 ps step ceiling (0.76 against 0.71 ns at tt). One edge still moves by a
   few percent from cycle to cycle with the solver's time points (3.30 to 3.62 ns for ring ap in
   one clock-edge run at slow), and a fall of 0.3 ns read 0.66 ns where the solver took a 1 ns
   step into its start (ring bp at ff with passives high). The bench prints the slowest of the
   eight edges that it reads, over the buffer's limit as ``restorer_transition_ratio``. The
   event-driven logic sees only the crossing of vddd/2, so this row is where a slow restorer would
   show. The 2 ns step ceiling that once cured the flip-flop miscounts in a replay is unrelated to
   these edges: the real edge is well under 2 ns, and the miscounts came from time points that
   fell mid-edge (see below).

Overload extremes
   A burst at ten times full scale can hold every DAC at −31 or +31 with the input at +1 or −1 V.
   At −31 each DAC sinks its units from ``sap`` and sources them into ``san``, and a positive input
   steers the transconductor's tail into ``sap``, so every DAC at −31 with the input at +1 V takes
   pair A's plus ring to its highest current and its minus ring to its lowest (the meters and the
   frequencies agree). The ``vco`` bench runs this extreme and its mirror image, so each ring of
   pair A is once high and once low, and pair B follows DAC AB alone. It takes each ring's current
   from the fixture's meters: the starving sink, as four times the pair's bias input, plus every
   output on the summing node. In one check at tt the four starving fingers of ring ap carried
   228.2 nA at rest and 228.3 nA at the extreme, against 228.9 nA from the bias meter.

   With the two-inverter restorer the restored clock of a low ring rose more slowly than the kit
   clock buffer allows at every corner (2.21, 11.9 and 2.15 ns at tt, slow and fast, 1.48, 1.19
   and 1.43 times the limit), because its phases slew on a tenth to a seventh of the rest current.
   The four-inverter restorer (see "Restored clock edge into the logic") and the raised bias
   bring every corner inside 70% of the limit:

   ======  ==================  =========  ========  ==============  =============  =============
   Corner  Pair A low, high    Low ring   Low edge  Over the limit  Same at rest   Least cascode
   ======  ==================  =========  ========  ==============  =============  =============
   tt      0.118 and 1.877     0.183 MHz  0.18 ns   0.12            0.10           0.46 V
   slow    0.141 and 1.854     0.186 MHz  0.37 ns   0.04            0.03           0.17 V
   fast    0.100 and 1.895     0.160 MHz  0.14 ns   0.09            0.07           0.74 V
   ======  ==================  =========  ========  ==============  =============  =============

   These are the ``overload_*`` and ``restorer_transition_ratio`` figures of ``signoff sim
   signoff/bandpass.toml vco --corner tt,slow,fast`` on the extracted pair with the other blocks
   on their schematics, and the clean-clone CI run gave the same. The limit is 1.5 ns in the tt
   and ff Liberty and 10 ns in the ss 1.40 V one. At the high end the starving devices keep at
   least 0.53, 0.56 and 0.48 V. The rows ``overload_edge`` (at most 0.7 of the limit) and
   ``overload_cascode`` (at least 0.1 V, about the cascode's saturation voltage at 1.9 times its
   rest current) hold these at every corner.

   Each extreme starts from its own operating point. In a first run that stepped the input from
   0 to +1 V and on to −1 V, the transconductor's cut-off half went on sinking a current that fell
   roughly as 1/t, because its folding diode's gate discharges through the diode's own falling
   current: about 30 nA a few microseconds after the step and still one or two nanoamperes 40 us
   later. Pair A's low ring crept from 4.6 to 5.7 us of period over those 40 us, against 6.2 us
   from the extreme's own operating point (slow).

Bias
----

Inverter-stack replica did not follow the ring
   A pfet and nfet diode stack matched the ring's rail only near 0.1 nA a square, because the rail
   is set by switching and not by crowbar current. A diode of 30 pfet units stands in for the rail.

No headroom at 1.4 V and 0 C
   The replica voltage, a copy device's Vsg and its saturation voltage exceeded the supply. The copy
   pair is now wide, low-Vt and in its own wells, and the replica runs at a low current density.

Mirror ratios between different geometries moved with the corner
   In weak inversion, ratios between W = 0.42 and W = 8 devices moved 6 to 30% over the corners.
   Every ratio is now a count of identical units.

Weak-inversion nfet mirrors moved 17% a volt
   Drain-induced barrier lowering made the outputs follow the supply at fast. The units on nodes that
   follow vdda are self-cascoded, and the outputs come from the pfet family of the replica.

Slow start from the output gate bus
   The master bus charged from vdda on 23 nA and took 145 us to settle. A switch ties the master
   to the replica while the start-up runs, which brings the settling time to about 46 us.

The bias starts from leakage at tt and fast
   Without its start-up device the loop still starts from leakage, late, at tt (379 us) and fast
   (218 us) in the bias block runs. A device that held the core at 0 V until the start-up had run
   was tried, so that a missing start-up device would show at every corner. It made the bias
   depend on its start-up circuit where it did not have to, so it was removed. A dead start-up is
   caught at slow, where leakage cannot start the loop within the run.

Copy sink at the edge of saturation at slow
   At ss, 1.4 V and 0 C the replica sits only 0.53 V above vssa, and the copy pfet took 0.39 V of
   it, which left 93 mV across the copy sink, about 4 kT/q. Copy devices four times wider hold copy
   at 0.19 V and give the sink 0.14 V. At fast the copy diode then runs at 31 mV, about one kT/q,
   out of saturation, and rbottom sits 43 mV below the replica instead of 7 mV at tt, which lifts
   the bias about 6%. That is within the trim, so we took the slow headroom. The ``vco`` bench
   prints the bias loop's node voltages at every corner.

Extracted rings ran 16% slow
   The drawn pair adds about 10 fF to each ring phase (contacts, ring tracks and the branch to the
   restorer), and the extracted ring rested at 0.85 MHz at tt against 1.0 MHz on the schematic,
   0.72 MHz at slow against the 0.7 MHz row. Ten resistor strips instead of twelve raise every
   bias current by about 20%, which brings the extracted ring back near 1.0 MHz and keeps the
   loop's ω0 = 2·K_v·I_u, because the DAC units rise with it.

Transconductor trimmed twice
   The transconductor's output mirrors carry the trim, and its tail came from a trimmed bias output,
   so G_m followed the square of the trim law (×0.51 at code 0). The bias now feeds the
   transconductor from the untrimmed replica.

Feedback DACs
-------------

Standing halves set pair A's mismatch
   The first DACs steered a constant total between their two outputs, so at code 0 each carried
   half its full scale into both summing nodes. Pair A's rings then drew 220 of their 250 nA
   through DAC and transconductor halves and only 30 nA through their starving devices, and the
   small DAC units set the pair's mismatch (2.86% at slow in a schematic run). A DAC of that kind
   cannot do better, since its standing halves must be at least its one-sided full scale. Each DAC
   is now sign-magnitude: it sinks \|x\| units from one summing node and sources as many into the
   other, from a pfet copy of its reference, and carries nothing at code 0. The bias feeds the
   starving devices the rest current instead (57 and 75 units for pairs A and B).

Stopped units added feedback at the ring rate
   The first sign-magnitude DAC stopped a unit whose bit was clear, so its drain fell to the rail.
   Each turn-on took about 0.6 fF times 0.6 V a unit back from the summing node. The state dithers
   by one count on every ring edge, so this charge came a million times a second and always in the
   direction of the DAC's own current. In the first channel ring-down at tt (schematic) DAC AB
   delivered 20.8 nA where its code called for 13.3 nA, and the filter rang at 6.8 kHz with a Q of
   2.0 against a prediction of 4.08 kHz and 2.8. The VCO fixture, whose codes hold still, showed a
   linear DAC. A unit whose bit is clear now stays on and parks both its sink and its source on
   one summing node, where they cancel, so its drain only moves by the millivolts between the two
   summing nodes. The same ring-down then gave 3.87 kHz and Q 3.01 against 3.97 kHz and 3.13
   predicted. The parked units cost 31 units of current a DAC, about 0.6 uW in all at 1.8 V.

State range of a sign-magnitude code
   Five magnitude lines and a sign cannot show −32, so the pair state is now clamped to −31…31.
   The transconductor's limit of about 24 units stays inside it. A state that dithers between −1
   and 0 flips two lines (b0 and the sign) instead of six.

Layout of the VCO pair
----------------------

Devices drawn without contacts
   With ``units microns`` set, Magic's device generators measured their box wrongly and drew
   devices without contacts ("Mcon width must be at least 0.17um"). The script switches to
   internal units around each generator call.

Gate risers stopped short
   The stack gate risers started 0.005 um above their gate contacts, which left the gates open and
   made a metal-1 spacing error. They now start 0.3 um below the pfet row.

Pair bench fed from a resistor to vdda
   The pair's own bench first took its reference from a resistor from vdda to a pfet diode. At
   slow, (vdda − Vsg)/R fell to 43 nA and the ring to 0.66 MHz, so the row failed on the bench and
   not on the pair. A follower now holds the resistor at one nfet's gate-source voltage, which
   stays within 10% over the corners, as the ring-tracking bias does.

Probes lost in the extracted pair
   Once the pair had its layout, the ``vco`` bench stopped with ``no such vector as
   'v(xpa.xvp.m)'``, because the extracted pair is flat and names that node ``xpa.xvp_m``, and a
   command bench writes its own decks, which signoff does not rename. The bench now asks
   ``fixture::pair_node`` for the name, which reads the netlist that the run was given.

Layout picture
   Magic's ``plot pnm`` without a display drew only the contact layers, both from the GDS and from
   the cell as drawn, so the picture in ``doc/`` comes from KLayout's Python module
   (``make layout-picture``, ``layout/picture.py``), the one script of the project that is not Tcl.

Starving fingers past the kit's longest model
   At 0.6 of the old current a finger of the same 40 um² and the same inversion level needs
   W/L = 0.06, about 1.55/26, but the kit's nfet models end at L = 20 and ngspice found no model
   for it. We drew each finger as two 1.55/13 devices in series that shared their middle contact.
   The row grew from 20.3 to 26.6 um across, and its middle contacts then sat 15.7 um from the
   centre's tap ring, past the 15 um of rule LU.2, until the tap ring moved in to 1.6 um beyond
   the row. The series fingers matched worse than single ones (see "Pair mismatch at the lower
   current"), so the row is now single 4/20 fingers at a pitch of 4.8 um, as wide as the old one
   and 21 um taller (7,619 um² for the pair against about 4,960 um²).

Extracted phases
   Each ring phase carries 11.2 to 13.4 fF of wiring in the extraction (``signoff run
   signoff/vco_pair.toml``), of which about 4 fF is the devices' own contacts, 4 fF the ring's
   tracks and 4 fF the branch to the restorer. Three re-routings of the tracks moved the ring by
   less than 1%, so the bias was raised instead (see above). The larger starving fingers added
   wiring only to the bias nets (vbn 25.7 to 40.8 fF) and left every phase unchanged.

Benches
-------

Start-up bench started from the live state
   ``.nodeset`` values became the initial state of the ``uic`` transient in ngspice, so the bias
   began at its live voltages with the supply at 0 V and was pushed into a dead state above the
   rail. Without the node set the same happened whenever the operating point was solved before the
   transient: a ``uic`` transient starts from the last solution, so at slow the sense node began at
   1.48 V, the start-up never fired and the bias stayed dead (0.52 nA against 348 nA). The deck now
   runs the transient first and solves the operating point afterwards, and takes a live current
   under 100 nA as no live operating point. The ``startup`` bench then settles in 37 to 40 us at tt,
   slow and fast (``signoff sim ... startup`` at each corner).

Start-up device removed
   As a check of the start-up row, the slow ``startup`` deck was run once by hand with the start-up
   device deleted from a copy of the bias. The operating point still found the live state
   (348 nA), the transient stayed dead (0.47 nA at 1 ms), and the deck printed a settling time of
   1000 us, which fails the 500 us limit. CI now plants the same slip as the fault
   ``startup_removed``.

Start-up run too long for CI
   The ``startup`` deck ran 1 ms of the bias with both pairs as loads, whose rings run all the
   while, at reltol 1e-4. In a clean-clone CI run with seven runs at once, each corner had used
   over 50 CPU minutes when the run was stopped, near the bench's 60-minute time-out. The run now
   ends at 600 us, past the 500 us limit; a bias that is not within 5% of its live current by
   then still reads as never settled.

Clock-edge run too short for a slow ring
   The clock-edge run of the ``vco`` bench lasted a fixed 5 us at trtol 1 and took the third rise
   and fall of every restored clock. At ss, 1.4 V and 70 C pair B's plus ring, whose summing nodes
   sit at 0.86 V there, had not made its third rise by then, so the measure failed and the bench
   stopped. The third rise comes two periods after the ring starts, and a ring left at its
   operating point starts only on the solver's own error. At rest at slow that took 1.2 to 2.6 us,
   and at the low overload extreme from 2.4 us at slow to 9.4 us at ss, 1.4 V, 70 C, more than a
   period there. The same ring at slow also started a whole period apart in a run at trtol 20 and
   one at trtol 1 (first rise at 2.64 against 1.56 us), so no length taken from one run held for
   the other.

   A kick did not help. An initial condition on one phase node and the summing node of each ring
   started the rings at once, but the restorer's window nodes, which only leakage holds between
   windows, began away from their steady values, and the first cycle's fall read 1.09 against
   0.71 ns at tt. Every clock-edge run now restarts from the settled run at trtol 20 before it.
   That run writes every net of both pairs, the summing nodes and the clocks, and the clock-edge
   run takes them all as initial conditions at a sample a tenth of the slowest ring's period
   before one of its rises, where no clock is mid-edge. The bias, the DACs and the transconductor
   start from their operating point, which is their steady state. The restarted run places the
   edges within a few nanoseconds of the run at trtol 20 (1.901 against 1.905 us for ring an at
   tt), and it lasts until every listed ring has made a rise and the fall after it, plus a
   twentieth of the slowest period. A ring that still falls short gets one run a period longer,
   and after that the bench stops and names the clock.

   The overload runs at trtol 20 last 3.5 periods of a ring at a tenth of the slowest rest
   frequency, and each ring's frequency is taken over whole periods from its second rise on, which
   needs three rises. A ring slower than that, or a clock with no full-swing edge, stops the bench
   with a plain message.

   With the overload extremes the bench takes 110, 139 and 125 s of wall time at tt, slow and
   fast, two corners at a time on a shared machine (376 s of CPU for the three in ``signoff sim
   ... --corner tt,slow,fast -j 2``), against 75 s of wall time and 180 s of CPU for the three
   corners, three at a time, before. The two overload runs take 35 to 45% of it and the three
   clock-edge runs 27 to 40%.

Power deck ran its transient twice
   A ``.tran`` line in the netlist and a ``run`` command in the control block each started the
   analysis. The deck now has no control block.

Counters miscounted in the whole-channel run
   The first ring-down at tt (gear integration, reltol 1e-3, trtol 20) ran away: pair A's phase
   difference reached 139 counts and xB −37, and the codes jumped between small values and the
   clamp for microseconds at a time. The gate netlist itself is right: an Icarus run of the same
   Yosys netlist on the kit's Verilog models, with four clocks at 1.0, 1.2, 1.1 and 1.0 MHz, counts
   exactly. In ngspice, with the same clocks from pulse sources, the counters of two rings stopped
   after their first count under gear integration at reltol 1e-3, with a 20 ns or a 2 ns step
   ceiling. They counted correctly under gear at reltol 1e-4 and under trapezoidal integration, but
   reltol 1e-4 made the channel run about four times slower, and trapezoidal integration put pulses
   as short as 87 ns on the restored clocks of the whole channel. The kit's cell netlists carry no
   junction or wire capacitance, so the latches' inner nodes hold almost no charge. With 1 fF on
   every node (ngspice's ``cshunt``, our estimate of each node's wiring until the layout exists)
   the counters count correctly under gear at reltol 1e-3 and trtol 20 in the logic-alone run.
   Every fixture and channel deck now uses that setting.

Counters still miscount in the whole channel
   With 1 fF on every node, a 40 us run of the whole channel at tt (the ring-down deck, cut short)
   still shows the clamped codes a and b jumping between small values and ±31 within a few
   microseconds of the reset release, while the phase differences of the rings, taken from their
   edge times, stay within 7 counts. The same happens with the loop open: in the VCO fixture, with
   the DAC codes held by sources and the counters released at 5 us, code a fell by about one count
   a microsecond where the two rings' frequencies (931 and 1133 kHz) predict one count in five.

   The cause is the time step. Under gear integration with trtol 20 the restored clock goes from
   0.01 V to 1.59 V inside one 20 ns step, so a flip-flop's master and slave see the clock edge at
   once and the Gray counter's next state races through. The logic-alone run had been driven by
   pulse sources, whose corners are breakpoints that force small steps, so it never showed this.
   Replaying the restored clocks of the fixture run as PWL sources into the logic alone reproduces
   the fault (the first count reads 0000 to 1111), at trtol 20 and at the default trtol of 7. With
   1 fF on every node and a 2 ns step ceiling, the same replay counts the exact Gray sequence on
   every ring. A 2 ns ceiling
   costs about 21 s of CPU a simulated microsecond on the whole channel (first timing run below),
   so a 0.35 ms ring-down would take about two hours a corner, beyond CI's time. Until the run
   time is brought down (fewer transistors in the ngspice logic, or a step ceiling only around the
   clock edges), the ring-down and tone benches reach the clamp and their rows stand in the pending
   list. The VCO fixtures hold the counters in reset and are not affected.

   The ring-down and tone benches now also save the codes a and b and compare them every
   microsecond with the rings' continuous phase differences. A run in which more than 5% of the
   samples differ by over 1.5 counts from their median offset fails, so a run whose logic does not
   count can no longer give a centre, Q or selectivity by chance.

Counters count on mid-level clock samples
   To find which edges miscount, the VCO fixture at tt (trim code 8, DAC codes 0, 6 and −6,
   counters released at 5 us, 12 us run) saved the eight Gray bits of every ring. Decoded and set
   beside the rising edges of the restored clocks, each ring counts once an edge at first, and
   then a few counts come wrong: ring bn counts twice 14 ns apart at one rising edge, and ring bp
   counts once 390 ns after a rising edge, at a falling edge. Whenever a time point of the
   transient falls on a restored clock half-way through its edge, the kit flip-flop's master and
   slave latches both conduct at that point, and over a step of several nanoseconds the solution
   there is close to the static one: the flip-flop is transparent, and the Gray counter's next
   state runs through it. In the chip that half-way state lasts some tens of picoseconds.

   Settings tried on the same fixture, 20 to 30 us each, all with 1 fF on every node: a charge
   tolerance of 1e-16 C (twice the CPU time; codes still jump to 17 and 25 against phase
   differences under 3 counts), a 5 ns step ceiling (1.8 times the CPU time; pair B counted right,
   pair A did not) and 5 fF on every node (pair A 20% and pair B 50% of the samples wrong). None
   removes the mid-level time points, so the fault is one of the logic style under a transient
   solver, not of a tolerance.

   The fix is in the logic: each counter bit is now two latches on two non-overlapping phases of
   its ring instead of one edge-triggered flip-flop (see the next note).

Two-phase latch counters
   The restorer now gives each ring a second clock phase, phi2, the NOR of not-a6 and a8, beside
   phi1 (the buffered window a0). In a VCO fixture run at tt with the counters in reset, phi1 was
   high for about 380 ns and phi2 for about 190 ns of each 1 us period, with 230 ns and 190 ns
   between them. Every bit of the prescalers, the Gray counters and the synchronisers is a master
   latch open on phi1 and a slave latch open on phi2, so no state can run through both latches at
   any time point. The logic grew from 3,369 to about 4,000 transistors (64 kit latches without and 68
   with reset, against 68 flip-flops).

   With the same fixture and settings as above, the codes now follow the rings' phase difference
   to within a count or two over 30 us (5% and 10% of the samples off by more than 1.5 counts
   from the median offset, against 40% and 50% before), but not exactly.

Latches flip between time points
   With the Gray bits, masters and phases of ring A+ saved, one wrong count showed its cause: at
   one time point (11.09 us) the master went from 111 to 101 and the slave from 110 to 101 while
   both phases read 0.00 V. No latch was open; in a step of 17 ns that ended just before phi2
   rose, the Newton iteration settled both bistable latches in their other state. The truncation
   error at trtol 20 did not reject the step.

   Tighter settings did not help, which points at the Newton iteration rather than the step
   size: on the same 30 us fixture run, trtol 7 took 2.7 times the CPU time and left 65% and 55%
   of the samples off (codes jumping by 15 to 35 counts, as when a high Gray bit flips), and
   vntol 1e-4 left 30% and 50% off. A run at reltol 1e-4, which had cured the flip-flops in the
   logic-alone replay, was stopped unfinished to give CI the machine. The ring-down and tone
   benches therefore still fail their code check, and their rows stay open: in the clean-clone CI
   run the tone run at tt (code 8) ended with pair A's state at the clamp and 90% and 95% of the
   samples off, so its printed selectivity is no figure, and the three ring-down runs reached
   their 75-minute time-outs.

The counter notes above were closed by running the logic event-driven, not by any solver
setting (see "Logic in the transistor runs").

Trapezoidal ringing on the start-up sense node
   With trapezoidal integration the supply current alternated by ±17% while the node voltages were
   right. Every deck uses gear integration.

Logic in the transistor runs
----------------------------

Counter logic co-simulated
   Every transistor run now holds the logic as the Yosys gate netlist of ``counter_core``, run in
   Icarus through XSPICE ``d_cosim`` on the kit's cell Verilog models, behind the kit cells that
   face the analog pins: one ``clkbuf_1`` on each restorer clock, one ``buf_1`` on each DAC select
   line and on each logic pin. Those 19 cells are in transistors from the kit's SPICE
   (``counter_logic_pins``), and the bridges sit between them and the core, with the threshold
   and levels at vddd. ``logic/cosim.tcl`` writes both subcircuits and the one-vector shim from
   the Yosys JSON. A pulse-source test (``tests/cosim.test``) counts a = 9 and b = −9 at 19.9 us,
   and in the whole channel the codes follow the rings' phase difference exactly: 0% of the
   samples off in the tt ring-down and tone runs, against 5 to 95% with transistor latches.

Transistor copies of the flip-flop clock pins cost ten times the fixture
   Loading each clock buffer with transistor copies of the 17 flip-flop clock pins it would
   reach (68 ``dfrtp_1`` with their inputs tied) took a 20 us VCO fixture from 7 s to 70 s of
   CPU and from 270 MB to 1.3 GB. Each ring's clock therefore goes from its ``clkbuf_1`` at the
   restorer into a ``clkbuf_2`` that roots the ring's clock tree inside ``counter_core``. The
   interface buffer's real load is then one cell input and its wire, which the SPICE carries
   as a transistor copy of that ``clkbuf_2`` and 3 fF, and the restorer always sees one buffer
   input whatever the flow later builds behind it. The tree's own power is the flow's to report.

Counter style
   With the logic event-driven, the two-phase latches no longer buy anything, so the counters
   are flip-flops on the restored clock's rising edge again. Against the latches they take half
   the clock pins (17 against 34 a ring) and 68 ``dfrtp_1`` instead of 132 latches, and the
   restorer loses its second phase (a NOR, three inverters and a 40 fF load), which with the
   smaller load above took the analog power from 5.50 to 4.14 uW. The codes now move about
   13 ns after the ring edge in the co-simulation (``loop_delay_ns`` in the ``ringdown`` bench,
   both pairs together 26 ns), where the latches moved them 0.7 of a ring period later. The
   floored counts add no delay of their own: the mean of a floored phase is the phase less half
   a count at every instant. So ω0·τ is 7e-4, the predicted Q moves from 3.018 to 3.024, and the
   ring-down at tt measured 3.07.

Ripple counters
   Each ring half now counts in a ripple counter, so only its first flip-flop runs at the ring's
   rate. Binary stage t0 toggles on every rising edge of the ring's clock, and stage ti on every
   falling edge of t(i−1), up to t10. The 8-bit Gray count comes from a second set of toggle
   flip-flops. Gray bit i of a count is ti xor t(i+1), and it changes exactly when ti rises,
   because a count step raises one binary bit and clears the bits below it. So hi, toggled by the
   rising edge of ti, holds Gray bit i, and only one h bit moves per count however long the carry
   takes to ripple through t. For example, the step from 7 to 8 clears t0, t1 and t2 one after the
   other and then raises t3, which toggles h3 alone.

   The octave setting k (D = 2^k) picks bits k to k+7 instead of enabling a prescaler, so the Gray
   count is {t(k+7), h(k+6)..hk}. Both pairs' states decode their Gray counts, as before. The
   binary stages could feed the difference directly, but then the state runs through a train of
   wrong codes while a carry ripples (from 127 to 128 it passes 126, 124, 120 and on to 0). Both
   versions went through the ``flow`` bench once (routed logic, pin cells in transistors in the
   activity run). With the binary stages the logic estimate was 7.96 uW and the pin cells drew 0.73
   uW, with the Gray counts 7.00 and 0.54 uW. The Gray decode is longer, and the worst setup slack
   at the slow Liberty corner fell from 21.7 to 12.5 ns, on the DAC lines' 50 ns bound from the
   ring's edge, ripple included.

   rst_n clears everything at once, the release latch included. Its release reaches the counter
   through two flip-flops on the ring's falling edges, clocked through an OR gate with that latch,
   which is open while the clock is high. Once released is set, the latch passes it at the next
   rising edge and the gate holds the clock high, so those flip-flops stop. While rst_n is high the
   latch changes only while the clock is high, when the OR output is high already, so the gate
   cannot glitch. A falling rst_n clears the latch at once and may pull the gate low, but it holds
   every flip-flop behind the gate clear by then. Because the latch is cleared, the gate passes the
   clock from the start of reset even before the ring's first edge, so the gate netlist leaves
   reset with every state known when the rings start only after rst_n rises, as at power-on (the
   reset test's second channel). Counting starts with the rising edge after release, half a ring
   period earlier than with the old synchroniser on rising edges. The octave pins pass two
   flip-flops clocked by the same release clock and afterwards by the rising edges of t2, through a
   gate that t2 can reach only once the release clock rests high. The octave is therefore valid by
   the first counting edge, and afterwards a new setting takes effect within 16 ring edges. A
   change of setting moves the count to the new bits at once, so the state jumps to about its old
   value scaled by the ratio of the divisions, and several Gray bits move together. The pins are
   static in use. The reference counters of the logic bench and of the counter testbench follow the
   jump, and the counter testbench leaves out its one-bit Gray step check where the setting
   changed.

   Per ring the counter holds 11 binary stages, 10 Gray stages, two release and four octave
   flip-flops and one latch. Only t0, the latch and the two gates take the ring's clock, against
   15 flip-flops before.

Release gate in the equivalence proof
   The first release gate was an AND of the ring's clock with the inverted released flag, as
   the flag changes only while the clock is low. The equivalence proof left 28 cells unproven,
   every one of them in the release and octave flip-flops. ``clk2fflogic`` turns a flip-flop's
   output into a function of its present clock, and with the clock gated by the flip-flop's own
   output that loop has two consistent solutions, so the gold and gate sides could each take the
   other one. A latch between the flag and the gate breaks the loop, because its output does not
   follow the flag during the phase in which the gate passes edges.

Release gate with a latch open while the clock is low
   With that latch in front of the AND gate, the proof passed, but STA reported 0.00 ns setup
   slack on every release latch, because the flag arrives while the latch is open and borrows
   time. That would have made the flow's worst setup slack read zero. The gate is now an OR with
   a latch open while the clock is high, which the flag reaches half a ring period before the
   latch opens (95 ns of slack at the slow Liberty corner before layout).

Ripple clocks reaching the DAC path
   The first constraints defined each ripple stage's generated clock on the stage's output. CTS
   then stopped at its first step (``repair_clock_inverters``, ODB-0370 on ``line_a5``), because
   it clones every inverter that a clock reaches from its source, and through the binary counts
   the clocks reached the difference and clamp logic, where an inverter drives a kept line
   buffer. Each stage's clock is now defined on the clock pins that the stage drives, so the
   counts leave the stage as data.

Clock gating check on the octave gate
   With the ripple clocks in place, STA found a hold violation of −97.9 ns at the gate where t2
   meets the release clock. It infers a clock gating check there, but t2 moves only once the
   release clock rests high. The constraints cut the paths from stage 1's clock, which launches
   t2, to the ring's own clock, and no other path runs between them.

Clock trees on the ripple stages
   In the first flow run with the ripple counters, the stock tree builder built a tree on every
   ripple stage and gate output that carries a clock, three ``clkbuf_2`` for two to four loads,
   89 trees in all. The cell area grew from 14,450 to 16,673 um² in that step, and detailed
   routing started with 1,608 violations and took over 5 minutes an iteration on two cores, so
   the run was stopped in its fourth iteration. The flow now asks for a tree on clk alone
   (``CTS_ARGS`` with ``-clk_nets clk``). In the next ``flow`` bench run the area after the tree
   step was 14,652 um², and routing ended with no violation after five iterations.

Time reversals from the co-simulator
   When ngspice rejects a step after the logic has run to its end, Icarus cannot step back, and
   its shim prints "Error: time reversal" and waits for ngspice to catch up. In the 0.6 ms
   ring-down at tt this happened 123 times, by at most 1.28 ns, and the codes stayed exact. Our
   log scan (``spice::parse``) lets a reversal under 10 ns pass and fails anything larger; every
   channel run also checks its codes against the rings. signoff voids a plain deck on any line
   that starts with "Error:", so the power run, which needs the logic counting, is now a command
   bench (``benches/power.tcl``). The start-up deck holds the logic in reset, where the core drives
   every select line low and draws nothing, so it holds the pin cells alone with the core's
   outputs at 0 V and needs no co-simulation.

Pin cells as a cell of their own
   A first start-up deck that instantiated the pin cells by their subcircuit name failed with
   "unknown subckt", because signoff hands a deck only the listed cells it instantiates, and the
   pin cells were then a subcircuit inside the ``counter_logic`` file. ``counter_logic_pins`` is
   now a listed leaf cell in a file of its own, and every command bench includes the
   ``counter_logic`` wrapper above it from the build, as it does the channel top.

Start-up deck
   The ``startup`` deck ran the bias and its loads for 600 us at reltol 1e-4 on Sparse 1.3. With
   KLU, the default reltol and a run of 520 us it took 440 s of CPU at tt and settled in
   37.1 us, where reltol 1e-4 had given 37.2 us.

   The run now ends at 200 us. Every corner and crossing so far settled within 57 us, and the
   rings keep running as loads all the while, so the last 320 us cost most of the deck's CPU time
   and told nothing. A bias that is not within 5% of its live current at 200 us still reads as
   never settled (1000 us), so a start that would take between 200 and 500 us now fails here
   although it would meet the 500 us limit.

Channel logic in Icarus
-----------------------

Energy squarer
   The first energy readout squared the running frame sum with a combinational array and
   latched E on the frame's last edge. Yosys made 1,550 cells of the readout (12,406 um² for the
   whole channel logic), and the array's inputs changed with every sample, so it toggled 32,768
   times a second against a result needed once a frame. The readout now squares \|Σx\| by shift
   and add with one 14-bit adder over the 14 cycles after the frame: 944 cells, 162 of them
   flip-flops, and 11,052 um² for the channel logic (``make logic``, Liberty areas at tt). The
   energy word comes 15 clk cycles after the frame's last sample.

Ring model stalled on a rounded wait
   The first logic bench run stopped advancing and grew to 24 GB before the machine killed it. A
   lone ring with its current stepped by 1 pA every 5 us stalled the same way at 10.9 us. The
   ring model waited for its next half cycle with a delay rounded to the picosecond. When that
   rounded down, the phase fell short of its target by less than a picosecond's worth, the next
   wait rounded to zero, and the model looped at one instant without end. A half cycle now ends
   when its timer runs out, whatever the rounding left. The logic testbench had been written
   round it before that fix and still changes each ring's current only at the ring's own rising
   edge, to a value whose half period is a whole number of picoseconds. A hang of the bench is
   left to the bench's time-out in the sign-off configuration.

Compound assignment in Icarus
   In Icarus Verilog 13, ``sums[k] += x`` with a negative ``int`` x and a ``longint`` array
   element added x as an unsigned 32-bit number, and every energy word failed against candidates
   near −10^13. The testbench writes such sums out as ``sums[k] = sums[k] + x``.

Gray samples near a count step
   The reference cannot know on which side of a count step the readout took a sample that lies
   within 1 ns of the step (in the RTL the counts move in the same time step as the ring edge).
   The testbench keeps both states for such a sample, and each frame's candidates are every sum
   of Σx and Σx² that some choice of them gives. The energy word must equal one of them. In the
   bench run of the README, 8 of about 9,700 samples were such, and no frame had more than 8
   candidates.

Logic bench run
   ``signoff sim signoff/bandpass.toml logic --corner tt`` took 95 s of CPU, and the bench itself
   peaked at 69 MB. Of that, about 90 s went into the 297 ms of simulated time of the self-checking bench (the four rings
   near 1 MHz and 2.25 million checks), and the rest into synthesis and the two reset runs.

Planted prescaler fault
   The planted fault (``prescaler_decode``, named after the prescaler that the counters had
   before) now swaps the octave select of codes 1 and 2, so settings 2 and 4 take bits 2 to 9 and
   1 to 8. On a patched copy of the tree, ``signoff sim signoff/bandpass.toml logic`` counted
   709,958 failures in 2,252,750 checks, where the unpatched logic bench counted none.

Filter on transistors
---------------------

First ring-downs and tones
   With the logic co-simulated the whole channel works as a band-pass at every corner. ``signoff
   sim ... ringdown`` gives 3.948 kHz and Q 3.07 at tt (code 8), 3.996 kHz and Q 3.05 at slow
   (code 15) and 4.004 kHz and Q 3.06 at fast (code 9), all on the schematic. The search's
   predicted centre lay within 0.7 to 1.4% of the fitted one. The ``tones`` bench at tt gives
   9.69 counts at 4 kHz and 0.276 counts at 40 kHz, a selectivity of 30.9 dB.

Trim at slow used the last code
   With the first cut the search picked code 15 at slow, the top of the trim range, because the
   centre also falls with the ring gain there (worst gain ratio 0.90), which the plan's budget did
   not count. With the raised bias and the extracted pair it picks codes 7, 13 and 6 at tt, slow and
   fast, and code 15 only at the crossing of ff with high passives (see Crossings).

No trim code left in reserve
   With 457 um resistor strips the model picked code 14 at slow, and its third fixture run still
   pointed at 15, because the pick stops after three codes. The crossing of fast devices with high
   passives took 15, and the new crossing of slow devices at 1.4 V and 70 C with high passives
   needed more than 15 (it picks 12 with the change below). The resistor sets the bias current, so
   the passives move the centre more than the transistors do, and code 8 sat too low in the range
   that the corners need. Strips of 395 um raise every bias current by about 17% (the DAC unit at
   code 8 from 4.57 to 5.34 nA at tt), and the model bench (``signoff sim ... model`` on the
   extracted pair, before the other changes of this round) then picked 3 at tt, 9 at slow, 2 with
   low passives and 12 at ss, 1.4 V, 70 C. The rest frequency at code 8 rose from 1.002 to
   1.137 MHz at tt and from 0.876 to 0.995 MHz at slow, and the analog power at 1.8 V and code 15
   from 6.28 to 7.25 uW, against its limit of 8 uW.

Tones settle for one time constant
   The ``tones`` bench ran the tones for 750 us, three of the filter's time constants, before its
   fit window of two centre periods, and that run was the longest of CI. The fit takes the
   filter's own mode beside the two tones, so it can start earlier. We refitted one run of the old
   bench at tt (1.264 ms, code 7, extracted pair) from later and earlier starts. With 150, 250, 500
   and 750 us of settling the selectivity read 30.69, 30.63, 30.51 and 30.56 dB, and the fitted
   free mode fell from 5.4 to 0.4 counts as it should. The bench now fits from 250 us, which cuts
   the run from 1.264 to 0.764 ms.

Real-number model
-----------------

Fixed-step rings were too slow
   The first ring model advanced its phase every 20 ns. Icarus managed about 360,000 steps a
   second, so a ring alone cost 2.8 s of CPU for 20 ms, and the four rings with the logic would
   have taken minutes for every octave-8 tone. The ring now brings its phase up to date only when
   its current changes and at each half cycle, and waits for the next half cycle in between, so
   an edge falls exactly where the integral of f(I) crosses it. The same 20 ms took 0.19 s, and
   a 600 us ring-down of the whole model with the channel logic takes 0.25 s.

Energy words arrive after the frame
   The first selectivity run stopped 0.1 ms after the second frame and found one energy word.
   The readout latches E about 17 clk cycles (0.52 ms) after a frame's last sample, counted
   from the release of reset, so the runs now end 1.5 ms after their last frame.

Model and loop equations on linear tables
   With linear tables (2.75 kHz/nA rings, DAC units of 4.5 and 1.5 nA) the loop equations give
   3.939 kHz and Q 3. The model's own ring-down, with the channel logic's RTL counting, gave
   3.9390 kHz and Q 2.9999 (tests/model.test keeps both within 0.5% and 3%).

The trim search's centre read 4.4% high at slow
   The search that picked the trim code before the model predicted the centre from ring
   frequencies at DAC codes of +-8 with the counters held in reset. At slow (code 13) it predicted
   3.975 kHz where the ring-down read 3.808 kHz. The model takes its ring tables over the whole
   current range of each ring, its DAC and transconductor tables from the meters on each summing
   node, and runs the channel logic's RTL; at slow it picks code 14 and predicts 3.926 kHz, and
   the ring-down there read 3.903 kHz, 0.58% apart (``signoff sim ... ringdown --corner slow``,
   extracted pair, schematic blocks, 905 s of CPU).

The solver's tolerance lowers the ring-down's centre
   The same slow ring-down at code 13 with reltol 1e-4 instead of ngspice's 1e-3 gave 3.869 kHz
   and Q 3.01 against 3.808 kHz and Q 3.08, 1.6% higher, and took 1,824 s of CPU against about
   450 s. The channel benches stayed at 1e-3 to fit CI, so their centres read about 1.6% low at
   slow. This is the pull between the halves of a pair that the lock runs showed (see "The pull
   between the halves was the solver's"). The ``ringdown`` bench now runs slow devices at 1e-4
   (see the next note), and the ``tones`` bench stays at 1e-3, because its selectivity is a ratio
   of two tones and has a margin of over 10 dB.

Model agreement at slow
   With the raised bias and the tables from phase crossings, the slow ring-down at 1e-3 read
   3.760 kHz at code 8 against the model's 3.895 kHz and 3.873 kHz at code 9 against 4.033 kHz,
   3.6 and 4.1% apart, so the centre row missed once and the agreement row once. Three effects
   add up. The old tables' ring gain was 2.6% low at slow (see "Table runs: time and agreement"),
   which had hidden the rest of the gap. The solver's tolerance takes 1.6% off the transistors'
   centre: ``make ringdown-tight`` (slow, code 8, tables and channel at 1e-4) read 3.821 kHz
   against the model's 3.934 kHz, 2.97% apart, in 1,715 s of channel CPU. About 3% remains that
   the static tables do not see, and we have not found its cause. It is largest at slow (at tt and fast the
   gap is 1.2 and 1.3% at 1e-3 and 0.8 and 0.7% at 1e-4, transistors below the model at every
   corner, in the two clean-clone CI runs below). The ``ringdown``
   bench therefore runs slow devices at reltol 1e-4, and every corner over a record of 400 us
   (1.6 periods) instead of 600 us, with the model's own ring-down over the same record. At slow
   it then read 3.947 kHz and Q 3.05 at code 9 against the model's 4.039 kHz, 2.3% apart, in
   1,288 s of channel CPU (``signoff sim ... ringdown --corner slow``, extracted pair, schematic
   blocks). A clean-clone CI run with every corner at 1e-4 took 29 and 32 minutes for the tt and
   fast ring-downs, which on a machine with cores three times slower would take CI past its
   120 minutes, so tt and fast stay at 1e-3.

Ring tables stopped short of an overload
   A burst at ten times full scale drives pair A's rings to about 0.14 and 1.86 times their rest
   current, while the ring tables ended at about 0.37 and 1.6 times (every DAC at ±31 with the
   input at 0, or the input at ±1 V with the DACs at 0), and the reader extrapolated the end
   segments. Two overload runs at every code that the pick visits now hold every DAC at full
   scale together with the input at ±1.2 V, beyond the hold run's peak of 1.1 V. Each of DACs AA
   and BA takes the sign that moves pair A's plus ring the same way as the input, read from its
   own table, so both rings of pair A reach both extremes. The overload runs first ran only at
   the picked code, after the pick. With the planted fault that crosses the damping DAC's outputs,
   the pick's own ring-down then ran away past its tables at code 8 and the bench stopped without
   a figure. With the overload runs at every visited code, and each DAC's sign its own, the same
   fault reads 0 dB of selectivity at tt (``signoff sim ... model --corner tt`` on a patched
   copy). In the ``model`` run below the ring tables span 0.121 to 1.880 times the
   rest current at tt, 0.144 to 1.848 at slow and 0.103 to 1.898 at fast. The reader now stops
   the run on a value past a table's end. Near the ends the model adds rows measured in
   different segments, and those sums came within 0.56 nA of the ring tables' ends at every
   corner, so a value past an end by up to 0.2% of the span (1.0 to 1.2 nA for pair A) reads as
   the end value and anything further fails.

The transconductor's starved side takes tens of microseconds
   In a fixture run at tt and trim code 8 that held each segment for 20 us, the transconductor's
   outputs settled with a time constant of about 2 us after a 50 mV step. After a 1 V step the
   side that turns off carried 39 nA 2 to 4 us later, 19 nA at 6 to 8 us, 7 nA at 18 to 20 us
   and 3 nA at 38 to 40 us, against 0.03 nA at DC, because the starved folding diode discharges
   its mirrors' gates through its own falling current. The single table run read that side at
   ±1 V over 3 to 10 us, about 19 nA, so the model's overload drive fell about 12% short of a
   long overload's. Each overload run therefore starts from its own operating point with the input
   alone at ±0.4 V, where the starved side carries 1.2 nA at DC, and steps to the overload from
   there. With the full drive the burst now reaches the clamp (31 counts for 730 us at tt) and
   the hold reaches 26 counts, against 29 and 23 counts before.

Burst on transistors
   ``make burst`` ran a burst on the whole channel at tt, octave setting 1 and trim code 3: ten
   times full scale at the model's centre (3.996 kHz) for 250 us, then a full-scale tone for
   250 us, which is the model bench's 2 ms burst at octave setting 8 in the loop's own time. The
   largest \|xA\| and \|xB\| reached 32.0 and 39.8 counts on transistors against 31.5 and 39.6 in
   the model on the same input, past the clamp but far inside the counters' range, and both
   states left the clamp 96 us after the burst against 89 us in the model. The codes followed
   the rings throughout, and the channel run took 403 s of CPU for 512 us (extracted pair,
   schematic blocks).

Restored clock too coarse for the ring tables
   At the fixture's trtol of 20 the solver steps across the restored clock's edge, so an edge
   time is off by several nanoseconds, and a ring's frequency scattered by up to 0.7% over a 3 us
   window and 0.3% over 7 us. The ring tables' slopes come from points about 25 nA apart near
   rest, and the model's centre followed that scatter: on the waveforms of the run above, tables
   from clock edges over the single run's windows gave 4.087 kHz and Q 2.98, and phase crossings
   over long windows 4.141 kHz and Q 2.93. A ring's frequency now comes from the rising zero crossings
   of the difference between two adjacent phases, whose edges take about 100 ns, and a 3 us
   window of them agrees with a long one within about 0.05%.

Meter ripple at the beat of a pair
   The meters on a pair's summing nodes carry a ripple at the beat between its two rings, about
   ±0.15 nA at tt and ±1 nA at slow. On the waveforms of the 20 us segments, windows shorter
   than a beat period left up to 0.04 in the model's Q at slow and fast, mostly through the
   damping DAC's small currents, so a window with a code now also spans a beat of each pair,
   which makes the ±4 windows about 11 us long. At slow the rings also
   take about 10 us to settle from the operating point, so the rest segment, the reference of
   every row, settles 10 us and averages 8 us. A segment with the input alone gives no ring
   points, because the transconductor still drifts through its window, and feeds only the
   transconductor's table.

Table runs: time and agreement
   A table run is now a short run at rest, which sizes the windows, and a run of thirteen
   segments: 130 us at tt and code 8 (7.7 and 122.5 us), against 150 us for the single run. Run
   side by side on this machine they took 60.5 s of CPU and 61.6 s of wall time, against 65.6 s
   and 66.4 s. A first cut with windows of three crossings alone and no rest segment in the
   table run took 100 us, but left the model's Q up to 0.07 off at slow and fast. The two
   overload runs add 78 to 101 us at every code that the pick visits, about 50 s of CPU a code.
   In ``signoff sim ... model --corner tt,slow,fast -j 2`` (extracted pair, schematic blocks) the
   bench took 314, 374 and 297 s of wall time on a machine shared with other runs, against 201,
   268 and 224 s for the single-run bench with ``-j 3``.

   References for the model's centre came from fixture runs that held each segment for 20 us
   and took phase crossings and meter means over its last 12 us. Against them the model's
   centre at the picked codes (7, 13 and 6) lies within 0.55% and its Q within 0.013, where the
   single run was off by +0.28%, -2.6% and -0.72% at its codes (7, 14 and 6) and by 0.10 in Q
   at slow. Before the bias was raised, the pick at slow stopped at code 13, its third code,
   although the model there pointed to 14. The ``ringdown`` bench at slow then read 3.808 kHz and Q 3.08 on transistors,
   with the model 3.3% above, against 3.903 kHz and 0.58% at code 14 before (about 1.6% of that
   gap is the solver's, see "The solver's tolerance lowers the ring-down's centre"). The model's
   centre also follows the size of its input step, up by 0.46% from 60 to 120 mV at tt on the
   same tables, which is why it steps its input as the ``ringdown`` bench does.

Run time
--------

Whole channel, 20 us at tt
   Measured with ``/usr/bin/time -v`` on a 20 us transient of the whole channel at tt, 1.6 V,
   27 C, trim code 15, gear integration and a 20 ns step ceiling (the ``power`` deck shortened):
   340 s of CPU time and a peak resident size of 1.09 GB. Of that, 155 s went into ngspice's
   subcircuit and parameter expansion of the 3,369 logic transistors and the analog blocks, and
   182 s into the transient itself (4,086 time points, 1,391 of them rejected, 41,452 iterations),
   about 9 s of CPU a simulated microsecond. A first run with a 2 ns step ceiling took 21 s a
   microsecond.

Search windows too short for a slow ring
   With four 5 us search segments measured after 2 us of settling, the ring-down's trim search
   failed at slow and at fast in a CI run: a window of 3 us held fewer than the three rising edges
   of a ring near 0.8 MHz that the frequency measurement needs, so a ring read 0 Hz, and the step
   gain came out negative (slow) or the first pick went to code 0 (fast). Segments of 7 us,
   measured over their last 5 us, gave code 8 at fast (predicted 3.94 kHz, Q 2.94) and codes 13
   and then 14 at slow in ``channel::search`` runs on the same corner netlists.

Long records cut to fit CI
   With three sign-off corners of ring-down, one tone run and 30 mismatch samples, the plan's
   records (0.6 ms of ring-down, 1.0 ms of tones) would have taken CI past 100 minutes with the
   channel at 3 to 5 s of CPU a simulated microsecond on a loaded machine. The records were cut
   to 0.35 ms after the step and 0.45 ms of tones, and the mismatch fixture to 20 us. A CI run
   with those lengths still did not finish in its 120 minutes.

Where the time goes
   Profiled with ``rusage all`` on 10 us of the VCO fixture at tt (counters running): the analog
   blocks alone (313 transistors, the counter logic replaced by 15 fF on each clock) take 5 s of
   transient, 0.5 s a simulated microsecond; with the 3,369-transistor logic the same run takes
   126 s, 57% of it in device evaluation. Each kit transistor is a subcircuit whose model cards
   hold expressions of its own size, so ngspice keeps a copy of every bin's model for every
   instance (a resident size of 2.7 to 3 GB). With the settings that signoff writes
   (``ng_nomodcheck``) reading and expanding the netlist takes about 8 s; without them it took
   155 to 270 s. KLU cuts the matrix factor and solve time from 46 s to 11 s of the 126 s and is
   now set in every fixture and channel deck. The latch counters (3,977 transistors) take 35%
   more time points than the flip-flops, for their second clock phase, and 22% more time an
   iteration: 16 s of CPU a simulated microsecond at tt with five runs sharing the machine, and
   29 s in the ``power`` run at 1.8 V and code 15, where the rings run faster.

Records now
   The VCO fixture measures rest frequency over 6 to 26 us, gain over two 20 us windows, and
   mismatch over 3 to 23 us, so that an edge placed 10 ns off moves a frequency by 0.05%; a search
   run is four 7 us segments, each measured over its last 5 us. The ring-down records 0.6 ms
   after a step at 12 us (2.4 periods of the centre), and the tones run from 12 us, are fitted over
   two centre periods from 0.75 ms after they start, and end at 1.264 ms. The ``power`` run
   averages 100 to 150 us.

Channel run times with the logic co-simulated
   Measured with ``/usr/bin/time -v`` on ``signoff sim`` of one bench at one corner, with up to
   four other runs on the machine's eight cores. Each bench time holds its trim search.

   ============================  ==========  =========  ==========================
   Bench, corner                 CPU         Peak RSS   CPU a simulated us
   ============================  ==========  =========  ==========================
   ``ringdown``, tt              422 s       322 MB     0.67 s (612 us)
   ``ringdown``, slow            455 s                  0.68 s
   ``ringdown``, fast            507 s                  0.80 s
   ``tones``, tt                 875 s       379 MB     0.68 s (1,264 us)
   ``power``, tt, 1.8 V          119 s       299 MB     0.79 s (150 us)
   ``startup``, tt               440 s                  0.85 s (520 us, bias only)
   ``vco``, slow                 36 s        307 MB
   ``vco_gain``, tt              23 s
   ============================  ==========  =========  ==========================

   The tone run fits the 1.2 s a microsecond that a 1.3 ms record needs for CI's 30 minutes, and a
   0.6 ms ring-down takes 7 to 8.5 CPU minutes against its budget of 30. Against transistor
   logic (16 s a microsecond and 2.7 GB) the co-simulation is 23 times faster and needs an eighth
   of the memory.

Clean-clone CI run
   ``.ci/run`` in a fresh clone of commit 5696223, with an empty HOME and every core of the
   machine for signoff, took 19 minutes (1,138 s from ``make logic`` to the verdict, 4,790 s of
   CPU, peak 379 MB) and ended SIGNOFF OPEN with every built row met. Inside it the tone run took
   17.4 minutes, the ring-downs 8 to 10, the start-up decks 6 to 11 (fast the longest) and the
   power run 2. Each bench's time-out is about twice its time there: 35 minutes for the tones,
   20 for a ring-down and for the start-up, 5 for the power run and 4 for a VCO fixture run.

Clean-clone CI run with the model, the logic bench and the flow
   ``.ci/run`` in a fresh clone of commit 103b63e, with an empty HOME and every core for signoff,
   took 29.6 minutes (1,779 s from ``make logic`` to the last verdict, 8,254 s of CPU, peak
   788 MB) and ended SIGNOFF PASS for ``bandpass`` and ``vco_pair``, all three faults of
   ``bandpass`` caught. From the run folders' file times: tones 19.5 minutes (4 of them the
   model's pick), ring-downs 11 to 12, start-up 5.3 to 11.1, flow 5.1, model 3.2 to 4.4, power 2.6
   and the logic bench 1.8. A work-tree run of the same circuits that shared the machine with two
   other sign-off runs took 42.5 minutes, and its power run and fast start-up run passed their
   time-outs of 5 and 20 minutes, so those are now 10 and 30 minutes.

Clean-clone CI runs after the overload and trim changes
   A CI run on a machine of our kind whose cores were 2.5 to 4 times slower passed the time-outs
   of the model, ring-down, tone, power and start-up benches, which had been set at about twice
   their times here. Every time-out is now at least three times the bench's time in the
   clean-clone run below, and every ngspice run prints its CPU time (``NAME_cpu_s``), which
   ``spec/values.csv`` keeps. The tone run was cut from 1.264 to 0.764 ms and the start-up run
   from 520 to 200 us, and the ring-down's record from 600 to 400 us.

   ``.ci/run`` of commit cd42ed5 in a fresh clone (empty HOME, CI=true, every core for signoff)
   ran every ring-down at reltol 1e-4 and took 46.6 minutes (2,798 s from ``make logic``),
   SIGNOFF PASS for both configurations. Its ring-downs took 29, 25 and 32 minutes at tt, slow
   and fast, of which the channel runs took 1,364, 1,258 and 1,529 s of CPU for 412 us, 3.3, 3.1
   and 3.7 s a simulated microsecond. That is too long for a machine three times slower, so tt
   and fast went back to 1e-3. ``.ci/run`` of commit 561bf4f then took 41 minutes
   (2,471 s from ``make logic``), SIGNOFF PASS for both configurations. Bench times, from the run
   folders' file times, with the CPU time a simulated microsecond of each bench's longest
   ngspice run:

   In that run the ring-downs took 13, 26 and 14 minutes at tt, slow and fast, the tone bench
   17.7, the model 5.2 to 8.8 and the flow 5.5 minutes. After the ripple counters, the halved
   ring current and the release latch cleared by rst_n, ``.ci/run`` of commit 33bbbdc in a fresh
   clone (empty HOME, CI=true) took 47.5 minutes (2,848 s from ``make logic``) and ended SIGNOFF
   OPEN for the channel (only the pending power row missed) and SIGNOFF PASS for the pair. Bench
   times from its run folders' file times:

   =======================  =======================  =========
   Bench                    Time in CI               Time-out
   =======================  =======================  =========
   ``ringdown``             13.8, 32.1, 12.3 min     100 min
   ``tones``                20.5 min                 65 min
   ``model``                8.1, 6.8, 6.3 min        30 min
   ``flow``                 7.6 min                  60 min
   ``startup``              4.3, 2.7, 5.8 min        25 min
   ``power``                3.3 min                  12 min
   ``vco``                  2.2, 2.1, 2.5 min        15 min
   ``vco_gain``             0.6, 1.1, 1.3 min        8 min
   ``mismatch``, a sample   0.2 to 0.4 min           8 min
   ``logic``                1.6 min                  8 min
   =======================  =======================  =========

   Times are at tt, slow and fast. The slow ring-down and the tone run took 32.1 and 20.5
   minutes, against 28.9 and 18.9 in the run of commit 4a511e7 with the same benches. Three times
   those is more than the 90 and 60 minutes they had, so their time-outs are now 100 and 65.
   On a machine three times slower the whole run would take about 142 minutes, over the 120 that
   we allow; the longest chain is the slow model, the slow ring-down at 1e-4 and then the faults,
   and it has not been shortened yet.

   The faults run after the specification's rows, as signoff schedules them, and took 730 s in
   the run of commit 33bbbdc, the model bench of the crossed damping DAC the longest.

Counter logic alone
   The flip-flop gate netlist alone, driven by four clocks near 1 MHz, cost 2.6 to 3.3 s of CPU a
   simulated microsecond at tt (3,369 transistors, 68 flip-flops).

Channel logic through the flow
------------------------------

``logic/flow.tcl`` takes ``channel_logic`` through the stock OpenROAD flow on sky130hd and reads
the routed design once at each of the kit's ``ss_n40C_1v40`` and ``ff_n40C_1v95`` Liberty corners
with a 5% derate. The figures below come from ``make flow`` (``signoff sim ... flow --corner tt``)
on the routed layout with its extracted parasitics.

DAC select lines at the slow Liberty corner
   The first run, on ``counter_logic`` alone, bounded the difference and clamp path at 20 ns from
   either ring's edge. At ``ss_n40C_1v40`` with the derate the path to ``b[2]`` took 20.38 ns
   (Gray to binary, subtract, negate, clamp and the line's ``buf_1`` into 15 fF), and the flow's
   repair left it 0.38 ns short. The bound is now 50 ns, a tenth of the fastest ring's period,
   which allows at most 1.3e-3 rad of loop delay a pair at 4 kHz. With the energy readout on pair
   A's Gray counts the same path takes 26.7 ns, so the worst setup slack at slow is 23.3 ns.

Synthesis without TMPDIR
   Run from a shell without ``TMPDIR``, the flow's Yosys step took 13 minutes, 630 s of it system
   time in ABC; with ``TMPDIR=/tmp`` it takes 2 s. The script sets it where it is missing.

Clock activity in the power report
   The first power estimate read 36.4 uW. OpenSTA gives a clock pin the rate of its SDC clock
   (200 ns) rather than that of the dump (about 820 ns at code 15), so the clock pins counted four
   times too often. The power session now sets each ring's clock to the mean period of the run,
   and the same dump gave 12.6 uW.

Clock tree buffers
   The stock tree builder picked ``clkbuf_16`` and sized it down to ``clkbuf_4``, three to a
   ring's 17 flip-flops. With ``CTS_BUF_LIST`` set to ``clkbuf_2`` the estimate fell from 12.6 to
   10.0 uW, and the worst slacks moved by at most 0.15 ns.

Logic power
   The activity comes from the ``power`` bench's case run inside the flow bench: the whole channel
   at tt, 1.8 V, trim code 15, inputs idle, with the extracted VCO pair and the other blocks on
   their schematics. The co-simulated core records every change of its inputs (``+activity`` in
   the shim), the four ring clocks, reset and octave pins are replayed into the routed netlist in
   Icarus with the kit's unit-delay models, and the dump from 100 us to the end of the 150 us run
   is read by ``report_power`` at ``tt_025C_1v80``. The rings ran at 807 to 830 ns. The estimate
   is 10.0 uW: 4.1 uW in flip-flops, 3.9 uW in combinational cells and 2.0 uW in the clock trees.
   The readout's 162 flip-flops on the 32.768 kHz clock take 0.25 uW of the flip-flops' share.
   The plan budgets about 1.5 uW for the logic, so the estimate is near seven times the budget.
   Because the replay uses unit delays, the glitches of the difference paths are only
   approximate, and the figure stays an estimate.

Logic power against transistors
   ``make logic-transistors`` (``signoff sim long/gates.toml core_power --corner tt_025c_1v80``) checks
   the estimate's method once against the kit's transistors, on ``counter_core`` alone. Yosys
   writes the core's gate netlist from ``make logic`` as SPICE on the kit's cell netlists (388
   cells, 68 of them ``dfrtp_1``). The ``power`` bench's case (trim code 15, inputs idle, the
   extracted VCO pair and the other blocks on their schematics) runs at 1.8 V and 25 C, the
   corner of the ``tt_025C_1v80`` Liberty, and the co-simulated core records its inputs. The 10 us from 100 us are replayed into the core in transistors as PWL sources with
   1 ns ramps through the fixtures' poly resistor, after a lead of 3 us whose first 0.5 us hold
   rst_n low, so that every flip-flop starts cleared. Each DAC select line carries 15 fF, as in the
   flow's constraints. The mean current of vddd over the 10 us gives the transistor power. The
   same stimulus drives the same gate netlist in Icarus, and OpenSTA reads the dump with that
   Liberty, each ring's clock at its mean period in the window, a 0.6 ns input transition (the
   ramp from 20 to 80%), the same loads and no wire. The transistors must drive the replay's
   codes a and b at every sample, taken every 10 ns except within 40 ns of an input change, or
   the bench fails.

   In the window the rings ran at 711.5 to 726.5 ns, and the transistors matched the replay at
   all 642 samples. The rows below come from that run. The last three are the same deck changed
   by hand: held in reset (rst_n low throughout, so only the clocks move), with ngspice's
   ``cshunt`` of 1 fF on every node, and at reltol 1e-4.

   ==========================================  ===========  ========  =========================
   Case                                        Transistors  Estimate  Estimate over transistors
   ==========================================  ===========  ========  =========================
   Counters running                            6.59 uW      8.08 uW   1.23
   Held in reset                               2.30 uW      4.56 uW   1.98
   Counters running, 1 fF on every node        8.10 uW      8.08 uW   1.00
   Counters running, reltol 1e-4               6.55 uW      8.08 uW   1.23
   ==========================================  ===========  ========  =========================

   The estimate splits into 4.33 uW in flip-flops, 3.03 uW in gates and 0.72 uW in the four
   clock root buffers and their nets. With the counters held it reads twice the transistors'
   draw, and the flip-flops' clock pins make 3.84 uW of its 4.56 uW. The kit's cell netlists
   carry no junction or wire capacitance, and 1 fF on every node, our usual estimate of it,
   brings the transistors up to the estimate, so that missing capacitance is the likely cause.
   The counting itself goes the other way: the running counters add 4.29 uW to the held case in
   transistors and 3.53 uW in the estimate. The replay's kit models delay a flip-flop by 1 ns and
   a gate not at all, so a net changes at most once at any instant of the dump. The glitches of
   the difference and clamp gates therefore never reach the estimate, while the transistors draw
   them. The two errors nearly cancel, and on the bare cells the estimate reads 23% high. The
   1 fF run's codes were not compared, because its deck saved only the supply current.

   The check leaves out what the flow's 11.4 uW holds beyond the core: the routed design's clock
   tree buffers and extracted wire capacitance, the logic's pin cells and the energy readout. It
   tells how far the estimate's method can be trusted on the same cells, not what the routed
   channel logic draws.

   ``make logic-transistors`` took 8.5 minutes of wall time, 508 s of CPU and a peak of 2.2 GB
   (``/usr/bin/time -v``): 128 s for the 111 us channel run that records the inputs and 371 s for
   the 13.1 us of the gate netlist, about 28 s of CPU a simulated microsecond. The same deck
   took 535 s of CPU with 1 fF on every node and 958 s at reltol 1e-4.

   The figures above are for the synchronous counters. The same target on the ripple counters
   (commit cab9c1c, 12 minutes of wall time, 717 s of CPU) read 3.98 uW on transistors and
   3.96 uW estimated, but the transistors' DAC codes differed from the replay's at all 649
   samples (pair B at 8 on transistors from the first sample at 3.09 us, 0 in the replay), so the
   bench failed and that run checks nothing. We have not found the cause. That run's release
   latch had no reset, and a state that the replay's unit-delay models never reach was one
   candidate. The target has not been run since rst_n clears the latch.

Input record lost in a run folder with capitals
   The first ``make logic-transistors`` on a corner named ``tt_025C_1v80`` stopped after its
   channel run without an input record. ngspice folds the case of d_cosim's ``sim_args``, so the
   shim opened ``tt_025c_1v80/record.txt``, found no such folder and recorded nothing. A short
   deck with the path in an ``Upper_Dir`` wrote its record into ``upper_dir``. The corner is now
   ``tt_025c_1v80``, and the bench fails before its channel run when the record's path has
   capitals.

Size and run time
   The routed block holds 1,405 cells, 230 of them flip-flops and 23 the RTL's kit cells, which
   stay unchanged through synthesis and the flow. They take 13,816 um² of cell area in a core of
   36,523 um² (38%). The bench
   took 6.0 minutes of wall time alone and 478 s of CPU, with a peak of 890 MB
   (``/usr/bin/time -v``): 2.7 minutes for the flow on three threads, of which 65 s detailed
   routing, and 3.3 minutes for the channel run. In a clean-clone ``.ci/run`` of commit 3fbb02b
   held to three cores, which took 47 minutes and ended SIGNOFF OPEN with every built row met,
   the bench took 7.5 minutes with the same figures, so its time-out is 15 minutes.

Power by block
--------------

The whole channel at tt, 1.8 V and trim code 15 with its inputs idle must stay under 6 uW (row
``channel_power``), which the plan splits into 4.2 uW of analog supply, 0.3 uW in the logic's
pin cells and 1.5 uW of logic. The ``flow`` bench prints the figure from one channel run: vdda
and vddd from the transistors, plus the routed logic's estimate for the same run's activity less
the estimate's own figure for the kit cells that the run holds in transistors.

The table gives the vdda current by block. The schematic columns come from ``make power-split``
(the ``power`` bench with a meter on every block and on every ring and restorer of the schematic
pairs), before on commit a2a4c85 and after on commit cab9c1c. The extracted rows come from the
``power`` bench and the ``flow`` bench in clean-clone CI runs, before of commit 561bf4f and after
of commit 4a511e7.

========================================  ==========  ==========  ===========
Block, tt, 1.8 V, code 15                 Before      After       Plan
========================================  ==========  ==========  ===========
four rings (schematic)                    1.79 uA     0.91 uA     1.3 uA
four restorers (schematic)                0.41 uA     0.44 uA     0.2 uA
three DACs (schematic)                    0.67 uA     0.36 uA     0.45 uA
bias (schematic)                          0.70 uA     0.41 uA     0.4 uA both
transconductor (schematic)                0.22 uA     0.11 uA
vdda in all (schematic)                   6.81 uW     4.01 uW
vdda in all (extracted pair)              7.44 uW     4.48 uW     4.2 uW
pin cells on vddd (extracted pair)        0.56 uW     0.48 uW     0.3 uW
logic, routed estimate                    11.4 uW     5.59 uW     1.5 uW
whole channel                             19.4 uW     9.81 uW     6 uW
========================================  ==========  ==========  ===========

Before, the whole channel is the sum of the ``power`` bench and the flow's estimate, which
double-counts the pin cells' share of the estimate. After, it is the ``flow`` bench's own figure.

Three attempts were recorded against the row. The ripple counters with the binary stages on
the DAC lines gave 14.96 uW, and with the Gray counts decoded as before 14.02 uW, both with the
analog blocks unchanged (``flow`` bench, see "Ripple counters"). Rings, DACs, transconductor and
bias at half their current then took the analog supply to 4.48 uW in the ``power`` bench (see
"Analog power at half the ring current"), and the channel to 9.81 uW. With rst_n clearing the
ring counters' release latches, the clean-clone CI run of commit 33bbbdc gave 9.73 uW, and the
row stays pending with that figure. What is left is mostly logic. In that run's routed estimate
3.00 uW is combinational, most likely the difference and clamp gates, which switch on every count
of four rings, and the ripple counters' flip-flops take 1.73 uW. The restorers, whose current is the
charge of their own nodes, stay at twice their budget.
