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
Trim code                      the code the model picks for the corner (see below)
=============================  =====================================================

Operation
---------

The band-pass state xA and the low-pass state xB follow

    dxA/dt = (K_v/D)·(G_m·v_in − 2·I_AA·xA − 2·I_u·xB),    dxB/dt = (K_v/D)·2·I_u·xA

so the centre is 2·K_v·I_u/(2π·D) and Q = I_u/I_AA = 3. K_v is the ring gain (about
2.7 kHz/nA at tt), I_u the loop DAC's unit (about 5.3 nA at code 8) and I_AA the damping DAC's unit. A
full-scale tone at the centre gives about 15 counts peak in xA at every corner, inside the clamp
at ±31. The trim scales every bias current by (20 + code)/28. The energy word is

    E = Σx² − floor((Σx)²/512)

over the 512 samples of xA in a frame, so a constant offset between the halves of pair A gives no
energy.

Characterisation
----------------

The figures below come from the clean-clone CI run of commit 103b63e (``.ci/run``), which ended
SIGNOFF PASS, with the VCO pair extracted from its layout and the bias, transconductor, DACs and
the logic's pin cells on their schematics, while the rest of the logic ran event-driven in Icarus.
The model rows are the model's own figures, built from tables of the same corner's transistor
runs, and the logic rows come from Icarus and the routed logic. The corners are tt (1.6 V, 27 C),
slow (ss, 1.4 V, 0 C, high passives) and fast (ff, 1.8 V, 70 C, low passives).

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
     - 1.002 MHz
     - 0.876 MHz
     - 0.998 MHz
     - extracted pair
   * - Ring gain over its tt value, worst ring
     - 0.75 to 1.25
     - 1
     - 0.903
     - 0.972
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
     - 3.950 kHz
     - 3.903 kHz
     - 3.930 kHz
     - extracted pair
   * - Q, ring-down, octave setting 1
     - 2 to 4
     - 2.99
     - 3.15
     - 3.08
     - extracted pair
   * - Model centre against the ring-down's
     - ≤ 4%
     - 2.04%
     - 0.58%
     - 0.74%
     - model and extracted pair
   * - Selectivity, 4 kHz over 40 kHz tone, octave setting 1
     - ≥ 20 dB
     - 30.6 dB
     -
     -
     - extracted pair
   * - Analog power, 1.8 V, code 15
     - ≤ 8 uW
     - 6.28 uW
     -
     -
     - extracted pair
   * - Bias start-up settling, code 8
     - ≤ 500 us
     - 43.6 us
     - 47.5 us
     - 42.4 us
     - bias schematic
   * - Selectivity, framed energy, octave setting 1
     - ≥ 20 dB
     - 25.3 dB
     - 25.7 dB
     - 25.3 dB
     - model
   * - Selectivity, framed energy, octave setting 8
     - ≥ 20 dB
     - 25.3 dB
     - 25.5 dB
     - 25.3 dB
     - model
   * - Spur margin within 20 kHz, octave setting 8 (stretch)
     - ≥ 40 dB
     - 42.2 dB
     - 41.7 dB
     - 41.8 dB
     - model
   * - Logic bench failures in its checks
     - 0 in ≥ 1,000
     - 0 in 2,252,750
     -
     -
     - RTL
   * - Unknown output bits after reset
     - 0
     - 0
     -
     -
     - RTL and gate netlist
   * - Setup and hold slack at ss_n40C_1v40, 5% derate
     - ≥ 0
     - 23.30 ns and 0.641 ns
     -
     -
     - routed logic
   * - Setup and hold slack at ff_n40C_1v95, 5% derate
     - ≥ 0
     - 46.23 ns and 0.189 ns
     -
     -
     - routed logic
   * - Routing violations
     - 0
     - 0
     -
     -
     - routed logic

The ring-down runs at ngspice's default tolerance. One slow ring-down at reltol 1e-4 read 1.6%
higher than at the default, so the transistor centres above read about that much low at slow.
The spur margin is a stretch row and gates nothing.

Trim
~~~~

The model picks each corner's trim code from its own ring-down on tables measured at that corner,
simulates the blocks again at the picked code and picks once more. The ring-down and tone runs on
transistors use the same pick.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - First pick, from code 8
     - 7
     - 12
     - 6
   * - Trim code used
     - 7
     - 14
     - 6
   * - Loop DAC unit at that code
     - 4.41 nA
     - 5.31 nA
     - 4.35 nA
   * - Model centre and Q
     - 4.031 kHz, 2.95
     - 3.926 kHz, 2.85
     - 3.959 kHz, 2.95
   * - Loop delay, ring edge to code, both pairs
     - 26.6 ns
     - 26.9 ns
     - 26.4 ns

Frequency response
~~~~~~~~~~~~~~~~~~

.. image:: response.png

The model's response at tt and trim code 7, with a full-scale input, at every octave setting. Each
point is the amplitude of pair A's continuous state fitted over two periods after five time
constants (``doc/plots.tcl`` on the CI run's folder, which ``make plots`` runs on the last local
sign-off run). The peak of about 15 counts at every setting
shows that the octave divides only the frequency.

Ring-down
~~~~~~~~~

.. image:: ringdown.png

Pair A's state after a 120 mV input step at tt and trim code 7, on transistors (extracted VCO
pair, other blocks on their schematics) and in the model at the same code, from the same CI run.

Overload
~~~~~~~~

The model bench holds 1 V at the input for 20 ms and, in a second run, bursts a tone at ten times
full scale for 2 ms, each followed by a full-scale tone, at octave setting 8, where the loop is
slowest. At every corner the states stay at most 23 counts under the held input and 29 under the
burst, never reach the clamp after either, and the first whole frame after the overload reads
within 0.12 dB of the settled tone's energy.

Layout
~~~~~~

.. image:: vco_pair_layout.png

The VCO pair is drawn by ``layout/vco_pair.tcl`` in Magic: 115.2 by 39.6 um (4,592 um²), DRC clean
and LVS matched in the same CI run (``signoff/vco_pair.toml``). Fed from a kit mirror with the
current pair B takes, the pair alone rests at 1.000, 0.846 and 1.027 MHz at tt, slow and fast.

Logic power
~~~~~~~~~~~

OpenROAD's power report on the routed channel logic at tt_025C_1v80 gives 10.0 uW, with the
activity of a co-simulated channel run at tt, 1.8 V, trim code 15 and idle inputs replayed into
the routed netlist (``flow`` bench). It is an estimate, not a measured supply current, and about
seven times the plan's 1.5 uW. The routed block holds 1,405 cells in 13,816 um².
