# hoist-octave-bandpass

One channel of an always-on voice-activity feature-extraction bank on SKY130: a band-pass biquad
centred at 4 kHz with a Q near 3, whose two integrators are differential pairs of current-starved
ring oscillators followed by counters. No capacitor sets a time constant. The phase of a ring is
the integral of its current, the counters hold the phase difference of each pair as an integer,
and current DACs driven by those counts close the loop. The octave setting (1, 2, 4 or 8) and a
4-bit bias trim are pins.

```
 inp,inn ──► transconductor ──►┐
                  dac AA ─────►┤   −xA/3, damping
                  dac BA ─────►┤   −xB, loop
                               ▼
                          vco_pair A ──clk (±)──► counters ──► xA ──┬──► dac AA, dac AB
                  dac AB ─────►┐   +xA, forward             │
                               ▼                            │
                          vco_pair B ──clk (±)──► counters ──► xB ─┴──► dac BA

 bias with trim[3:0] feeds every analog block; octave[1:0] picks which bits of the counters count
```

The loop is

    dxA/dt = K_v·(G_m·v_in − 2·I_AA·xA − 2·I_u·xB)
    dxB/dt = K_v·2·I_u·xA

so ω0 = 2·K_v·I_u and Q = I_u/I_AA = 3. With the extracted ring's gain K_v near 5.1 kHz/nA at a rest
current of about 180 nA, the DAC unit is I_u = 2.7 nA and the damping unit I_AA = 0.9 nA at code 8. The trim scales every bias
current by (20 + code)/28, so code 8 is nominal and the range is −29% to +25%.

## Pins of the transistor-level channel

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | analog | 1.4 to 1.8 V |
| vddd, vssd | supply | logic | same voltage as vdda |
| inp, inn | input | analog | differential input, common mode 0.6 V, full scale 100 mV peak |
| trim0..trim3 | input | analog | bias trim code, trim3 the most significant bit |
| oct0, oct1 | input | logic | octave setting: D = 1, 2, 4, 8 for codes 0 to 3 |
| rst_n | input | logic | asynchronous clear, released in each ring's clock domain |
| clk_ap, clk_an, clk_bp, clk_bn | output | analog | restored clock of each ring, for observing its edges |
| a0..a5, b0..b5 | output | logic | clamped states xA and xB, −31 to 31, sign-magnitude (magnitude on 0..4, sign on 5) |

The energy readout (clk, energy[19:0], frame_valid) is part of `channel_logic` and runs in Icarus
only. The transistor-level channel holds the counter logic without it, so these pins are not on
the channel's subcircuit.

## Blocks

| File | Block |
|---|---|
| `cells/bias.spice` | ring-tracking self-biased reference (pfet replica of the ring's rail across 8.0 MΩ of high-resistance poly), start-up, trim segments, six outputs |
| `cells/transconductor.spice` | degenerated low-Vt pfet pair, trimmed output mirrors, output limited by its two tails of 36 bias units each |
| `cells/vco.spice` | five-stage current-starved ring between vdda and its summing node, 320 um² starving nfet under a low-Vt cascode |
| `cells/restorer.spice` | window level restorer, no static current, one full-swing clock sharpened by four inverters |
| `cells/vco_pair.spice` | the two rings of one integrator with their restorers and the shared starving diode; drawn by `layout/vco_pair.tcl` |
| `cells/dac.spice` | 6-bit sign-magnitude DAC, unit iref/8, units of clear bits parked on a summing node |
| `cells/channel.spice` | top level; instantiates the counter logic |
| `rtl/counter_logic.sv` | the kit cells that face the analog blocks: a clock buffer on each restorer clock, a buffer on each DAC select line and logic pin |
| `rtl/counter_core.sv`, `rtl/ring_counter.sv`, `rtl/pair_state.sv` | clock tree roots, ripple counters with a Gray stage on each bit, octave select, difference modulo 256 and clamp |
| `rtl/channel_logic.sv` | the whole channel logic: `counter_logic` and the energy readout of pair A |
| `rtl/energy_readout.sv` | Gray count synchronisers on clk, frame sums of x and x², shift-and-add squarer, energy word |
| `model/channel_model.sv` | real-number model of the channel around the channel logic's RTL |
| `model/ring.sv`, `model/dac.sv`, `model/transconductor.sv`, `model/curve.sv` | ring phase accumulator, DAC and transconductor as measured tables, and the table reader |

`make logic` synthesises `channel_logic` with Yosys to sky130_fd_sc_hd cells
(`build/logic/channel_logic.v`), with `counter_logic` and `counter_core` kept as modules of their
own. In every transistor run the cells of `counter_logic` stay the kit's transistors
(`build/logic/counter_pins.spice`), and `counter_core` runs event-driven in Icarus through
ngspice's `d_cosim`, compiled with the kit's cell Verilog models (`build/logic/counter_logic.spice`
and `counter_core.vvp`, written by `logic/cosim.tcl`). Pair A's Gray counts leave `counter_core`
and `counter_logic` as ports for the energy readout, and `logic/cosim.tcl` leaves them out of the
subcircuits and of the co-simulation shim, so the transistor runs never see the readout.

## Real-number model

The model in `model/` runs the channel's own logic RTL in Icarus, with every analog block
replaced by a table measured from the transistors at the same corner and trim code. Each ring is
a phase accumulator: its phase grows at f(I), read from the ring's table at the current that the
DACs and the transconductor add to its summing node, and its clock rises at every whole cycle.
Between changes of that current the phase grows at a constant rate, so the model keeps no time
step and an edge falls exactly where the integral crosses a cycle. A DAC adds to the plus and minus
rings of its pair the currents of its table at the code that the RTL drives, and the
transconductor does the same from its table of the differential input.

The tables come from two VCO fixture runs at a trim code (`tcl/model.tcl`). A short run at rest
measures every ring's rest frequency and current, and sizes the windows of a table run of
thirteen segments: rest, every DAC at codes ±4, ±8, ±16 and ±31, then the input alone at ±50 mV
and ±150 mV. Each window holds three rising crossings of its slowest ring and, where a DAC holds
a code, a beat between the two rings of each pair, and the two runs take about 130 us together.
Each output of the DACs and the transconductor reaches its summing node through an ammeter, wired
as `cells/channel.spice` wires the block, so each ring's table is indexed by the total current
added to its node. A ring's frequency comes from the zero crossings of the difference between
two of its phases. At the corner, the model's own ring-down at code 8 gives the centre, the trim
law (20 + code)/28 of the bias picks the code nearest 4 kHz, the blocks are simulated again at
that code, and the pick is made once more. One pick costs two or three table runs, about a
minute of CPU each.

The `model` bench then adds two overload runs at the picked code, one for each sign of the input.
Each starts from its own operating point with the input alone at ±0.4 V and then holds every DAC
at full scale with the input at ±1.2 V, so each ring of pair A reaches both of its extremes,
about 0.12 and 1.88 times its rest current at tt. The model reads a table only between its ends.
A value past an end by up to 0.2% of the table's span reads as the end value, and anything
further stops the run. The design notes give the runs behind these figures.

The `model` bench prints the picked code, the span of the ring tables (`ring_span_low` and
`ring_span_high`, the lowest and highest total current of any ring over its rest current), the
simulated time of the table and overload runs, the model's centre and Q, the selectivity at octave
settings 1 and 8 (framed energy of a full-scale tone at the centre over one at ten times the
centre, each from the second frame after the tone starts), the spur margin at octave setting 8
(full-scale tone on the 2,048-point spectrum of the state at 40.96 kHz), and the recovery from a
1 V input held 20 ms and from a 2 ms burst at ten times full scale, both at octave setting 8. The
`ringdown` and `tones` benches run the same pick and use its code, and `ringdown` prints the
model's centre beside the transistors' and their difference.

## Energy readout

The energy readout gives one word a frame for the voice-activity decision. It samples pair A's
two Gray counts on clk (32.768 kHz) through two flip-flops each. Only one Gray bit moves per
count, so a count caught while it changes reads as the old or the new count. From the two
samples it forms the clamped state xA as the DACs see it, −31 to 31. Over a frame of 512 samples
(15.6 ms) it sums x and x², and after the frame's last sample it latches

    E = Σx² − floor((Σx)²/512)

which is the sum of squared deviations from the frame's mean, rounded up to a whole number. The
offset of mismatched ring halves therefore stays out of the energy. For example, a state held at
+12 gives E = 0, and a sine of 12 counts amplitude about any offset that keeps it inside the clamp
gives about 512·12²/2 = 36,900.

| Port | Direction | Function |
|---|---|---|
| clk | input | frame clock, 32.768 kHz |
| rst_n | input | asynchronous clear of every register, released on the second clk edge after it rises |
| gray_p[7:0], gray_n[7:0] | input | pair A's Gray counts (`gray_ap`, `gray_an` of `counter_logic`) |
| energy[19:0] | output | E of the last whole frame, held until the next |
| frame_valid | output | high for one clk cycle when energy takes a new word, once every 512 cycles |

| Register | Bits | Function |
|---|---|---|
| reset_meta, reset_n | 2 | reset release in the clk domain |
| p_meta, p_sync, n_meta, n_sync | 32 | Gray count synchronisers, cleared by rst_n itself |
| position | 9 | sample within the frame |
| sum, square_sum | 15, 19 | Σx (signed, at most ±15,872) and Σx² (at most 492,032) |
| step, multiplicand, high, low, square_sum_held | 4, 14, 14, 14, 19 | squarer: \|Σx\| times itself, one bit a cycle, and the frame's Σx² |
| energy, frame_valid | 20, 1 | outputs |

The samples taken from the first clk edge after rst_n rises open the first frame, whose sums start
on the third edge. The squarer works for 14 cycles after a frame's last sample, and energy and
frame_valid change on the 15th edge after it. E never exceeds 512·31² = 492,032, so energy[19]
is always 0.

## Results

The VCO pair is drawn (`layout/vco_pair.tcl`, picture in `doc/vco_pair_layout.png`), and every
transistor bench runs on its extracted netlist. The bias, transconductor, DACs and the logic's pin
cells are schematics with estimated wire loads, and the counter logic runs event-driven in Icarus.
The corners are those of the specification: tt (1.6 V, 27 C), slow (ss, 1.4 V, 0 C) and fast (ff,
1.8 V, 70 C). VCO figures are at trim code 8, filter figures at the code the model picks (4, 10
and 4). The code is picked for the process, supply and temperature in use. A code picked at one
supply and temperature and held over their ranges does not keep the centre within 6% of 4 kHz.
The figures come from the clean-clone CI run of commit 33bbbdc (`.ci/run`, 47 minutes), which
ended SIGNOFF OPEN for the channel, every row met but the pending whole-channel power row, and
SIGNOFF PASS for the VCO pair. CI writes the same table to
`build/signoff/bandpass/spec/table.md`. The datasheet (`doc/datasheet.rst`) holds every row with
its netlist, the trim, the frequency response and the ring-down. The margin is the distance to
the nearer limit at the worst corner.

| Row | Limit | tt | slow | fast | Margin |
|---|---|---|---|---|---|
| VCO rest frequency, lowest ring, code 8 | ≥ 0.7 MHz | 1.092 MHz | 0.971 MHz | 1.088 MHz | 39% |
| Rest frequency over tt (plan: 0.83 to 1.33) | | 1 | 0.882 | 0.996 | |
| VCO gain over its tt value, worst ring | 0.75 to 1.25 | 1 (5.09 kHz/nA) | 0.908 | 0.974 | 0.158 |
| Rings oscillating, 30 mismatch samples, 27 C | ≥ 4 | | 4 in every sample | | met |
| Rest mismatch of a pair, worst of 30 samples | ≤ 3% | | 1.70% | | 1.30 points |
| Centre frequency, ring-down | 3.76 to 4.24 kHz | 3.902 kHz | 3.940 kHz | 4.012 kHz | 3.8% at tt |
| Q, ring-down | 2 to 4 | 3.07 | 3.06 | 3.12 | 0.88 |
| Model centre against the ring-down | ≤ 4% | 2.02% | 2.44% | 1.46% | 1.56 points |
| Selectivity on transistors, 4 kHz over 40 kHz tone | ≥ 20 dB | 32.0 dB | | | 12.0 dB |
| Analog power on vdda, 1.8 V, code 15 | ≤ 8 uW | 4.48 uW | | | 3.52 uW |
| Bias start-up settling, code 8 | ≤ 500 us | 27.2 us | 30.0 us | 25.8 us | 470 us |
| Selectivity in the model, framed energy, octave 1 | ≥ 20 dB | 25.5 dB | 25.4 dB | 25.4 dB | 5.4 dB |
| Selectivity in the model, framed energy, octave 8 | ≥ 20 dB | 25.4 dB | 25.3 dB | 25.5 dB | 5.3 dB |
| Spur margin in the model, octave 8 (stretch) | ≥ 40 dB | 43.1 dB | 42.9 dB | 43.1 dB | 2.9 dB |
| Logic bench failures and checks | 0, ≥ 1,000 | 0 of 2,252,750 | | | met |
| Unknown output bits after reset, rings running through it or starting after it, RTL and gate netlist | 0 | 0 and 0 | | | met |
| Flow setup and hold slack, ss_n40C_1v40, 5% derate | ≥ 0 | 11.82 ns, 0.180 ns | | | 0.180 ns |
| Flow setup and hold slack, ff_n40C_1v95, 5% derate | ≥ 0 | 44.24 ns, 0.171 ns | | | 0.171 ns |
| Flow routing violations | 0 | 0 | | | met |

Rows of our own hold what the specification leaves open. They gate CI like the rows above.

| Row | Limit | tt | slow | fast | Margin |
|---|---|---|---|---|---|
| Trim code that the model picks (`trim_reserve`) | 1 to 14 | 4 | 10 | 4 | 3 codes |
| Restored clock's slowest edge over the kit buffer's limit, at rest (`restorer_edge`) | ≤ 0.7 | 0.108 | 0.027 | 0.073 | 0.59 |
| The same at the low overload extreme (`overload_edge`) | ≤ 0.7 | 0.121 | 0.041 | 0.090 | 0.58 |
| Starving cascode's Vds at the high overload extreme (`overload_cascode`) | ≥ 0.1 V | 0.52 V | 0.23 V | 0.81 V | 0.13 V |
| Whole channel idle, 1.8 V, code 15 (`channel_power`, pending) | ≤ 6 uW | 9.73 uW | | | missed by 3.73 uW |

At the overload extremes (every DAC at −31 or +31 with the input at +1 or −1 V) pair A's rings
carry 0.12 and 1.87 times their rest current at tt, 0.15 and 1.85 at slow and 0.11 and 1.89 at
fast, and the lowest ring still runs at 0.16 to 0.19 MHz. The model's ring tables span the same
range. The ring-down at slow runs at reltol 1e-4, because ngspice's default 1e-3 reads the slow
centre about 1.6% low, and tt and fast stay at 1e-3 (design notes). The transistors' centre
still lies below the model's at every corner. The pair alone (`signoff/vco_pair.toml`, kind
analog: DRC, LVS, extraction and one row) rested at 0.964, 0.832 and 0.991 MHz at tt, slow and fast in the same CI run. Its bench feeds it from a fixed kit mirror with the current that pair B takes from the bias.

The analog power above is the vdda supply alone. The logic's pin cells draw another 0.48 uW
from vddd in the same run. The channel logic goes through the stock OpenROAD flow on sky130hd
(`make flow`, the `flow` bench) and is routed with no violations. Its power at tt_025C_1v80 is
estimated at 5.55 uW by OpenROAD's power report (1.73 uW in flip-flops, 3.00 uW combinational,
0.82 uW in clock cells), with the activity of a co-simulated channel run at tt, 1.8 V, trim code
15 and idle inputs, whose core inputs are replayed into the routed netlist in Icarus. That is an
estimate, not a measured supply current. The same bench adds vdda (4.50 uW) and vddd (0.47 uW)
of that run to the estimate less its own 0.78 uW for the kit cells that the run holds in
transistors, and gives 9.73 uW for the whole channel, against 6 uW in the plan (row
`channel_power`, pending). On the former synchronous `counter_core` alone, with the same
activity and no wire, the estimate read 8.08 uW against 6.59 uW drawn by the kit's transistors
(`make logic-transistors`). On the ripple counters that check failed, because the transistors'
codes did not follow the replay's (design notes).

Runs too long for CI are `make pair-lock` (pair A's halves across zero current difference at
reltol 1e-5), `make crossings` (the corners crossed with supply, temperature and passives),
`make burst` (ten times full scale on transistors against the model), `make ringdown-tight`
(the slow ring-down with its model tables at reltol 1e-4) and `make logic-transistors`
(`counter_core`'s gate netlist on the kit's transistors against its power estimate, from
`long/gates.toml`). Their results are in the design notes. `make plots` redraws the
datasheet's response and ring-down plots from the last sign-off run with gnuplot.

Open items are listed in `signoff/pending`, which CI prints. It holds one, the whole channel's power (9.73 uW against 6 uW), missed after three recorded attempts (design notes, "Power by block").

## Building and testing

The project needs ngspice built with XSPICE and its Icarus co-simulation library (`ivlng`),
Yosys, Icarus Verilog, Magic, OpenROAD with KLayout and the OpenROAD flow scripts (under
`$FLOW_HOME`, by default `/opt/orfs/flow`), tclsh with tcltest and tcllib's json, make and the
sky130A PDK under `$PDK_ROOT`, and the sign-off tool `signoff`, which is not part of this
repository. `make plots` also needs gnuplot.
`signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the logic netlist and runs the short typical benches (vco, startup, power) |
| `make check` | the test command: the logic testbench on the RTL and on the gate netlist, the Yosys equivalence proof, unit tests of the measurement procedures and of the co-simulation netlist writer (with a short ngspice count of pulse clocks), then `make layout` and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the VCO pair with Magic into `build/layout/vco_pair.gds` |
| `make model` | the model bench at tt: block tables, trim pick, selectivity, spurs and recovery |
| `make flow` | the channel logic through the OpenROAD flow, with its slack, routing and power figures |
| `make ringdown`, `make tones`, `make tones-fast` | long single-corner runs |
| `make plots` | the datasheet's response and ring-down plots, from the last sign-off run |
| `make pair-lock`, `make crossings`, `make burst` | the runs too long for CI, from `long/long.toml` |
| `make ringdown-tight` | the slow ring-down with its model tables at reltol 1e-4, from `long/tight.toml` |
| `make logic-transistors` | `counter_core` on the kit's transistors against OpenSTA's power estimate for the same activity, from `long/gates.toml` |
| `.ci/run` | what CI runs: tool check, `make logic`, `make check` |

The benches are in `benches/`. Command benches (`vco.tcl`, `ringdown.tcl`, `tones.tcl`,
`power.tcl`, `model.tcl`) write their own decks, run ngspice and measure with the procedures in
`tcl/`: ring edge times and clock transitions, continuous phase difference, damped-sinusoid and tone fits, the code
latency, spectra, and the model's tables, runs and trim pick. The start-up bench is a plain deck. The logic bench (`logic.tcl`) compiles
`channel_logic` with `logic_tb.sv` and four rings of the model (`model/ring.sv`, on the table
`tests/cases/ring_linear.txt`) and checks every code, frame_valid and energy word against
reference counts kept in the testbench. It then runs the reset test (`logic_reset_tb.sv`) on the
RTL and on a gate netlist that it synthesises into its run folder. The reset test holds two
channels: one whose ring clocks run from power-up through the whole reset, and one whose ring
clocks stay low until 20 us after rst_n rises, as at power-on. rst_n clears each ring counter's
release latch as well, so the second channel leaves reset with every state known. The design review and the
design notes are in `doc/`.
