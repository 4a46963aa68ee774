hoist-octave-bandpass datasheet
===============================

hoist-octave-bandpass is one channel of an always-on voice-activity feature-extraction bank on
SKY130. It is a band-pass biquad centred at 4 kHz with a Q near 3, whose two integrators are
pairs of current-starved ring oscillators followed by counters, closed by current DACs. An octave
setting divides the centre by 1, 2, 4 or 8, a 4-bit trim sets every bias current, and a framed
energy word of the band-pass state goes to the detector.

Pins
----

The analog channel (``cells/channel.spice``) and the channel logic (``rtl/channel_logic.sv``)
together have these pins. The energy readout runs on its own clock and is not part of the
transistor-level channel.

================================  =========  ======  ====================================================
Pin                               Direction  Domain  Function
================================  =========  ======  ====================================================
vdda, vssa                        supply     analog  1.4 to 1.8 V
vddd, vssd                        supply     logic   same voltage as vdda
inp, inn                          input      analog  differential input, common mode 0.6 V
trim0..trim3                      input      analog  bias trim code 0 to 15, trim3 the most significant bit
oct0, oct1                        input      logic   octave setting, D = 1, 2, 4, 8 for codes 0 to 3
rst_n                             input      logic   asynchronous clear, released in each clock domain
clk                               input      logic   frame clock of the energy readout, 32.768 kHz
clk_ap, clk_an, clk_bp, clk_bn    output     analog  restored clock of each ring, for observation
a0..a5, b0..b5                    output     logic   states xA and xB, −31 to 31, sign-magnitude (sign on 5)
energy[19:0]                      output     logic   energy of the last frame of 512 clk periods
frame_valid                       output     logic   high for one clk period when energy changes
================================  =========  ======  ====================================================

Operating conditions
--------------------

=============================  =====================================================
Quantity                       Condition
=============================  =====================================================
Supply, vdda and vddd          1.4 to 1.8 V, equal
Temperature                    0 to 70 C
Input common mode              0.6 V
Full-scale input               100 mV peak, differential
Frame clock                    32.768 kHz
Trim code                      picked for the process, supply and temperature in use
                               (see below). A code picked at one supply and
                               temperature and held over their ranges does not keep
                               the centre within 6% of 4 kHz.
=============================  =====================================================

Operation
---------

The band-pass state xA and the low-pass state xB follow

    dxA/dt = (K_v/D)·(G_m·v_in − 2·I_AA·xA − 2·I_u·xB),    dxB/dt = (K_v/D)·2·I_u·xA

so the centre is 2·K_v·I_u/(2π·D) and Q = I_u/I_AA = 3. K_v is the ring gain (about
5.1 kHz/nA at tt), I_u the loop DAC's unit (about 2.7 nA at code 8) and I_AA the damping DAC's unit. A
full-scale tone at the centre gives about 15 counts peak in xA at every corner, inside the clamp
at ±31. The trim scales every bias current by (20 + code)/28. The energy word is

    E = Σx² − floor((Σx)²/512)

over the 512 samples of xA in a frame, so a constant offset between the halves of pair A gives no
energy.

Characterisation
----------------

The figures below come from the clean-clone CI run of commit 33bbbdc (``.ci/run``), which ended
SIGNOFF OPEN with every row met but the pending whole-channel power, with the VCO pair extracted from its layout and the bias, transconductor, DACs and
the logic's pin cells on their schematics, while the rest of the logic ran event-driven in Icarus.
The model rows are the model's own figures, built from tables of the same corner's transistor
runs, and the logic rows come from Icarus and the routed logic. The corners are tt (1.6 V, 27 C),
slow (ss, 1.4 V, 0 C, high passives) and fast (ff, 1.8 V, 70 C, low passives). Rows marked
"ours" are the project's own, past the specification.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Netlist
   * - Ring rest frequency, lowest of four, code 8
     - ≥ 0.7 MHz
     - 1.092 MHz
     - 0.971 MHz
     - 1.088 MHz
     - extracted pair
   * - Ring gain over its tt value, worst ring
     - 0.75 to 1.25
     - 1
     - 0.908
     - 0.974
     - extracted pair
   * - Rings oscillating, 30 samples at 27 C
     - 4
     - 
     - 4 in every sample
     - 
     - extracted pair
   * - Rest mismatch of a pair, worst of 30 samples at 27 C
     - ≤ 3%
     - 
     - 1.70%
     - 
     - extracted pair
   * - Centre frequency, ring-down, octave setting 1
     - 3.76 to 4.24 kHz
     - 3.902 kHz
     - 3.940 kHz
     - 4.012 kHz
     - extracted pair
   * - Q, ring-down, octave setting 1
     - 2 to 4
     - 3.07
     - 3.06
     - 3.12
     - extracted pair
   * - Model centre against the ring-down's
     - ≤ 4%
     - 2.02%
     - 2.44%
     - 1.46%
     - model and extracted pair
   * - Selectivity, 4 kHz over 40 kHz tone, octave setting 1
     - ≥ 20 dB
     - 32.0 dB
     - 
     - 
     - extracted pair
   * - Analog power on vdda, 1.8 V, code 15
     - ≤ 8 uW
     - 4.48 uW
     - 
     - 
     - extracted pair
   * - Bias start-up settling, code 8
     - ≤ 500 us
     - 27.2 us
     - 30.0 us
     - 25.8 us
     - bias schematic
   * - Selectivity, framed energy, octave setting 1
     - ≥ 20 dB
     - 25.5 dB
     - 25.4 dB
     - 25.4 dB
     - model
   * - Selectivity, framed energy, octave setting 8
     - ≥ 20 dB
     - 25.4 dB
     - 25.3 dB
     - 25.5 dB
     - model
   * - Spur margin within 20 kHz, octave setting 8 (stretch)
     - ≥ 40 dB
     - 43.1 dB
     - 42.9 dB
     - 43.1 dB
     - model
   * - Logic bench failures in its checks
     - 0 in ≥ 1,000
     - 0 in 2,252,750
     - 
     - 
     - RTL
   * - Unknown output bits after reset, rings running through it or starting after it (rst_n
       clears each ring counter's release latch too)
     - 0
     - 0
     - 
     - 
     - RTL and gate netlist
   * - Setup and hold slack at ss_n40C_1v40, 5% derate
     - ≥ 0
     - 11.82 ns and 0.180 ns
     - 
     - 
     - routed logic
   * - Setup and hold slack at ff_n40C_1v95, 5% derate
     - ≥ 0
     - 44.24 ns and 0.171 ns
     - 
     - 
     - routed logic
   * - Routing violations
     - 0
     - 0
     - 
     - 
     - routed logic
   * - Trim code picked (ours)
     - 1 to 14
     - 4
     - 10
     - 4
     - model
   * - Restored clock's slowest edge at rest over the buffer's limit (ours)
     - ≤ 0.7
     - 0.108
     - 0.027
     - 0.073
     - extracted pair
   * - The same at the low overload extreme (ours)
     - ≤ 0.7
     - 0.121
     - 0.041
     - 0.090
     - extracted pair
   * - Starving cascode Vds at the high overload extreme (ours)
     - ≥ 0.1 V
     - 0.52 V
     - 0.23 V
     - 0.81 V
     - extracted pair
   * - Whole channel idle, 1.8 V, code 15 (ours, pending)
     - ≤ 6 uW
     - 9.73 uW
     - 
     - 
     - extracted pair and routed logic's estimate

The ring-down runs at reltol 1e-4 at slow and at ngspice's default 1e-3 at tt and fast. At 1e-3
the transistor centre reads about 1.6% low at slow and about 0.5% low at tt and fast, against
runs at 1e-4 of the same circuits. The analog power is the vdda supply alone, and the logic's pin
cells draw another 0.48 uW from vddd. The spur margin is a stretch row and gates nothing.

Trim
~~~~

The model picks each corner's trim code from its own ring-down on tables measured at that corner,
simulates the blocks again at the picked code and picks once more. The ring-down and tone runs on
transistors use the same pick. The bias resistor is sized so that the pick keeps a spare code at
each end at tt, slow and fast, the corners where the pick was run. The five crossings of ``make
crossings`` picked codes 2 to 12 before the ring current was halved and have not been run since.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - First pick, from code 8
     - 5
     - 9
     - 4
   * - Trim code used
     - 4
     - 10
     - 4
   * - Loop DAC unit at that code
     - 2.29 nA
     - 2.73 nA
     - 2.34 nA
   * - Model centre and Q
     - 3.980 kHz, 2.92
     - 4.036 kHz, 2.90
     - 4.071 kHz, 2.95

Frequency response
~~~~~~~~~~~~~~~~~~

.. image:: response.png

The model's response at tt and trim code 4, with a full-scale input, at every octave setting. Each
point is the amplitude of pair A's continuous state fitted over two periods after five time
constants (``doc/plots.tcl`` on the CI run's folder, which ``make plots`` runs on the last local
sign-off run). The peak of about 15 counts at every setting
shows that the octave divides only the frequency.

Ring-down
~~~~~~~~~

.. image:: ringdown.png

Pair A's state after a 120 mV input step at tt and trim code 4, on transistors (extracted VCO
pair, other blocks on their schematics) and in the model at the same code, from the same CI run.
The transistors' first peak is about half as high again as the model's, and their state rings
about a count above it. The centre and Q fitted to the transistors' phase lie within 2.0% and 5%
of the model's. We have not found where the difference in amplitude comes from.

Overload
~~~~~~~~

The model bench holds 1 V at the input for 20 ms and, in a second run, bursts a tone at ten times
full scale for 2 ms, each followed by a full-scale tone, at octave setting 8, where the loop is
slowest. At every corner the states stay at most 26 counts under the held input and reach the
clamp under the burst, leave it 690 to 1,070 us after the burst, and the first whole frame after
the overload reads within 0.08 dB of the settled tone's energy. The model's ring tables reach the
currents that such an overload puts on a summing node (0.10 to 1.90 times the rest current), and
the model stops on any current outside them. On transistors at tt (``make burst``, octave setting
1, the same burst in the loop's own time) the largest states reached 32.0 and 39.8 counts against
the model's 31.5 and 39.6, in a run made before the ring current was halved.

Layout
~~~~~~

.. image:: vco_pair_layout.png

The VCO pair is drawn by ``layout/vco_pair.tcl`` in Magic, 7,619 um² with the 4/20 starving row,
DRC clean and LVS matched in the same CI run (``signoff/vco_pair.toml``). Fed from a kit mirror
with the current pair B takes, the pair alone rests at 0.964, 0.832 and 0.991 MHz at tt, slow
and fast.

Logic power
~~~~~~~~~~~

The counters are ripple counters, so only the first stage of each ring's counter runs at the ring
rate. OpenROAD's power report on the routed channel logic at tt_025C_1v80 gives 5.55 uW (1.73 uW
in flip-flops, 3.00 uW combinational, 0.82 uW in clock cells), with the activity of a
co-simulated channel run at tt, 1.8 V, trim code 15 and idle inputs replayed into the routed
netlist (``flow`` bench). It is an estimate, not a measured supply current. With that run's vdda
(4.50 uW) and vddd (0.47 uW) and less the estimate's 0.78 uW for the kit cells that the run holds
in transistors, the whole channel takes 9.73 uW, against 6 uW in the plan (pending).

.. list-table::
   :header-rows: 1

   * - Block on vdda, tt, 1.8 V, code 15, schematic pairs
     - Current
   * - four rings
     - 0.91 uA
   * - four restorers
     - 0.44 uA
   * - three DACs
     - 0.36 uA
   * - bias
     - 0.41 uA
   * - transconductor
     - 0.11 uA

The block currents come from ``make power-split`` on commit cab9c1c, whose transconductor had
4.35 Mohm of degeneration instead of 3.0 Mohm.
