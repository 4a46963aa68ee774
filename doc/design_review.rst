Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and
the plan. A second reading of the plan added the start-up case (S1), and a review of the first cut
added the F rows. Each row below gives the failing case that was worked through, how serious it
was, what we changed and which bench or run now covers it. Two more rows come from our own runs:
the lock of a pair's halves (L1) and the crossings of the corners (X1). A review of the signed-off
channel added F11 to F16 and the lesser findings M1 to M5, and later runs of our own M6 and M7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow (ss, 1.4 V, 0 C) the untrimmed centre falls to about 2.8 kHz, and even code 15 cannot
       bring it back to 3.76 kHz, because a plain ΔVgs/R bias does not follow the ring.
     - blocking
     - The bias forces a replica of the ring's rail voltage across high-resistance poly, so the ring
       current follows the ring. The rest-frequency spread at code 8 is budgeted at 0.83 to 1.33 of
       tt, and the trim law (20 + code)/28 puts code 8 in the middle of the usable range.
     - ``vco`` bench (ratio to tt at every corner), the crossing runs in the design notes, the code
       picked by ``ringdown``
   * - R2
     - A 250 mV ring-down step drives xB past the end of the code at tt, so the state wraps and no
       ring-down appears.
     - blocking
     - The step is 120 mV. Centre and Q are fitted to pair A's continuous phase difference from edge
       times, and the bench prints the largest states and fails a run that reaches the clamp.
     - ``ringdown`` bench (code extremes, clamp check)
   * - R3
     - The trim restores the centre but not the passband gain, so a full-scale tone reaches 29 to
       34 counts at fast.
     - serious
     - The transconductor's output mirrors carry the same trim segments as the bias, from an
       untrimmed tail, and its degeneration is the bias resistor's poly.
     - transconductor block run over codes 0, 8 and 15 (design notes); ``model`` bench at every
       corner (largest code of a full-scale centre tone, ``full_scale_counts_div1``)
   * - R4
     - VCO benches without the DACs and the transconductor run the rings at 50 to 70% of their
       channel current.
     - serious
     - The ``vco``, ``vco_gain`` and ``mismatch`` fixtures hold the three DACs at code 0 and the
       transconductor with its inputs at 0.6 V through the source impedance, and measure all four rings.
     - ``vco``, ``vco_gain``, ``mismatch`` benches
   * - R5
     - Trim half-step plus a 3.9% model error lands the fast ring-down at 4.245 kHz.
     - serious
     - The model picks the code from its own ring-down on tables measured at the corner, simulates
       the blocks again at that code and picks once more. Each ring's table spans every current
       that the DACs and the transconductor together can add to its node, from every DAC at ±31
       with the input at ±1.2 V (see F11). An earlier version of this row said that no ring could
       be driven beyond 0.37 to 1.6 times I_r. That was wrong, because it took the DACs and the
       input one at a time.
     - ``ringdown`` bench at every corner (model centre, transistor centre, ``model_error_pct``);
       ``model`` bench (``ring_span_low``, ``ring_span_high``)
   * - R6
     - Minimum-size ring inverters alone give 0.75 to 2% of rest mismatch a ring.
     - serious
     - Inverters of at least 2 um² gate area and an nfet starving device of about 40 um².
     - ``mismatch`` bench, 30 samples, rail voltage printed beside each frequency
   * - R7
     - A held 1 V input needs xB past +31, so a wrapping code slips forever and fakes energy.
     - serious
     - 8-bit Gray counters, a raw state modulo 256 clamped to −32…31, and a transconductor limited
       to about 2·I_u·24.
     - RTL testbench (clamp at both ends, wrap of the raw difference); transconductor block run at
       ±1 V (design notes); ``model`` bench at every corner (largest state under a held 1 V input
       and under a 2 ms burst at ten times full scale, time spent at the clamp after them, and the
       energy of the first whole frame after them against the settled tone's)
   * - R8
     - Whole-channel runs with the readout in the netlist take hours.
     - blocking
     - The ngspice channel holds only the counters, difference and clamp; only the four clocks are
       saved; a timed 20 us run set the long benches' lengths.
     - timed run in the design notes
   * - S1
     - The self-biased reference also rests at zero current. If the start-up device fails, the bias
       sits at leakage, and a settling test that only compares the current with its own end value
       passes it.
     - blocking
     - The ``startup`` deck solves the live operating point first and reports a settling time only
       when the end-of-run current lies within 5% of that live current, at the same corner and code.
       A dead bias reads as never settled.
     - ``startup`` bench at every corner; the planted fault that removes the start-up device
       (settles at tt and fast from leakage, never at slow)
   * - F1
     - The counter logic as about 4,000 kit transistors costs 97% of the channel's CPU time, and its
       latches flip state between time points, so the codes leave the rings and no filter row can
       be measured.
     - blocking
     - The gate netlist runs event-driven in Icarus through ``d_cosim``, behind the kit cells that
       face the analog pins. The counters are flip-flops on one restored clock again, and the
       restorer's second phase is gone.
     - every ``ringdown`` and ``tones`` run checks its codes against the rings' phase difference
       (0% of samples off at tt, slow and fast); ``tests/cosim.test`` counts pulse clocks in ngspice
   * - F2
     - The tone fit ends with the 4 kHz response at 58% of steady state and starts its free mode
       from the predicted Q.
     - serious
     - The tones start 0.75 ms before a fit window of two centre periods, and the free mode is
       searched over a grid of Q and frequency with no prediction in it; its amplitude is printed.
     - ``tones`` bench at tt (free mode 0.47 counts against 9.7 at 4 kHz)
   * - F5
     - The codes lag the rings by about 0.7 of a period, which the trim search's Q leaves out.
     - minor
     - With the flip-flop counters the codes move about 13 ns after the ring edge, 27 ns around the
       loop, which moves Q by ω0·τ, about 0.1%. The model leaves that delay out. The ring-down
       prints the delay it measures and the model's Q beside the measured one.
     - ``ringdown`` bench at every corner (``loop_delay_ns``, ``model_q``, ``q``)
   * - F6
     - No single cell sits on a ring clock, so the restorer's load and edge are not the chip's.
     - serious
     - The RTL instantiates a kit ``clkbuf_1`` on each restorer clock, which drives the ``clkbuf_2``
       at the root of that ring's clock tree, and a kit ``buf_1`` on each DAC select line and logic
       pin. They stay transistors in every run, each clock buffer loaded by a transistor copy of
       the root buffer and its wire.
     - ``vco`` bench (restorer rise and fall at the buffer input against the buffer's maximum
       input transition, every corner)
   * - F3
     - Pair A's rings drew 220 of their 250 nA through DAC and transconductor halves, so small DAC
       units set the pair's mismatch (2.86% at slow on the schematic).
     - serious
     - Sign-magnitude DACs carry no net current at code 0, and the starving devices take the rest
       current (F7). Starving fingers of 2/20 (160 um² a ring), transconductor tails of 2/16 units
       and a 32 um² input pair set the rest.
     - ``mismatch`` bench, 30 samples at slow (pair sigma 0.78% for A and 0.57% for B, worst 1.78%)
   * - F4
     - The bias copy sink had 93 mV across it at ss, 1.4 V and 0 C, about 4 kT/q.
     - serious
     - Copy pfets four times wider give the sink 0.13 V at slow. At fast the copy diode then runs
       at about one kT/q, which lifts the bias about 6%, inside the trim.
     - ``vco`` bench at every corner and at the crossings (bias node voltages and copy headroom)
   * - F7
     - A constant-total DAC needs standing halves of at least its one-sided full scale, which leaves
       at most 83 of 250 nA to a starving device.
     - serious
     - Each DAC sinks \|x\| units from one summing node and sources as many into the other. A unit
       whose bit is clear stays on and parks its sink and its source on one summing node, because
       stopping it rectified its drain charge into 60% more feedback at the ring rate. The state is
       clamped to −31…31, and a dither between −1 and 0 flips two lines.
     - ``vco`` bench at slow with every DAC at +31 (cascode at least 0.19 V across); the
       ``ringdown`` bench at every corner (predicted against measured centre)
   * - F8
     - At 1.08% sigma a pair, 3% fails somewhere among 60 pairs about one time in four.
     - serious
     - Sized for at most 0.96% a pair with the transconductor halves counted (see F3).
     - ``mismatch`` bench, worst pair 1.78% against 3%
   * - F9
     - Co-simulated runs draw nothing for the event-driven logic, so the channel's logic power is
       not known.
     - medium
     - The flow's power report on the routed channel logic, with the activity of a co-simulated
       channel run replayed into the routed netlist, gives an estimate. It reads about 10 uW,
       near seven times the plan's 1.5 uW, and is stated as an estimate beside the analog power.
     - ``flow`` bench (``logic_power_uw``); design notes
   * - L1
     - The halves of a pair seemed to lock within 0.25 nA of each other, which would swallow small
       inputs.
     - serious
     - The pull was the solver's error at reltol 1e-3 (±590 Hz of beat), not the circuit (±27 Hz at
       1e-5). A cascode on each starving device holds its drain while the summing node moves.
     - ``make pair-lock``: gain across zero over gain of the outer steps 0.99, 0.98 and 0.95 at tt,
       slow and fast (schematic); recorded in the design notes
   * - X1
     - The corners pair process with supply and temperature one way only, and passives with
       process one way only.
     - medium
     - The ``vco`` and ``startup`` benches ran once at ss with 1.8 V and 0 C, ff with 1.4 V and
       70 C, ss with low passives and ff with high passives.
     - ``make crossings`` and the ring-down at the two passive crossings (met, but code 15 is
       picked at ff with passives high); figures in the design notes
   * - F10
     - Settled tones need about 1.3 ms, and the start-up deck ran 600 us at a tight tolerance at
       every corner, outside every budget. Later, a CI run on a machine with slower cores passed
       the time-outs of the model, ring-down, tone, power and start-up benches, which had been set
       at about twice their times on a faster machine.
     - medium
     - The channel runs at 0.7 s of CPU a simulated microsecond with the logic co-simulated; the
       start-up deck holds the logic in reset as its pin cells alone and runs 200 us on KLU. The
       tone fit takes the filter's free mode beside the two tones after one time constant of
       settling, so the tone run is 0.764 ms. Every time-out is at least three times the bench's
       time in the clean-clone CI run, and every ngspice run prints its CPU time.
     - run times in the design notes; CI wall time
   * - F11
     - A burst at ten times full scale takes a pair-A ring to about 0.14 and 1.86 times its rest
       current, beyond the model's ring tables (0.37 to 1.6 times), which the reader extended with
       straight lines, and beyond every transistor run. A ring that stopped there while its DAC
       held it starved would freeze the loop.
     - serious
     - The model's table runs add every DAC at ±31 with the input at ±1.2 V, each extreme from its
       own operating point, so each ring's table reaches the currents that the channel can put on
       its node, and the table reader stops a run on a current past its table's end. The ``vco``
       bench runs every DAC at ±31 with the input at ±1 V at every corner and prints the cascode and starving headroom
       of the high rings and the frequency and clock edges of the low rings. A ring or a clock
       that stops fails it.
     - ``model`` bench at every corner (table spans, recovery runs); ``vco`` bench at every corner
       (rows ``overload_edge`` and ``overload_cascode``); ``make burst`` (the burst on transistors
       at tt against the model)
   * - M1
     - The README put the 0.49 uW of the logic's pin cells inside the analog power. They are on
       vddd.
     - minor
     - The README and the datasheet give the pin cells' power beside the analog figure.
     - ``power`` bench (``analog_uw``, ``pin_cells_uw``)
   * - M2
     - The transconductor's comments gave a 30 nA reference and a 120 nA tail, against 36 units and
       72 units a side in its netlist.
     - minor
     - The comments give the netlist's units and their current at tt.
     - reading of ``cells/transconductor.spice``
   * - M3
     - The trim had little reserve. Slow picked 14, and the crossing of fast devices with high
       passives needed 15.
     - serious
     - Shorter bias resistor strips raise every bias current by about 17%, which moves code 8 up
       the range that the corners need. The picked code must lie in 1 to 14.
     - row ``trim_reserve`` at every corner; ``make crossings`` runs the model bench at the five
       crossings
   * - M4
     - The restored clock's slowest edge at tt, 1.42 ns, was within 6% of the kit clock buffer's
       1.5 ns.
     - medium
     - Two more inverters sharpen the restorer's output, with clk still rising with a0.
     - rows ``restorer_edge`` and ``overload_edge`` at every corner (at most 70% of the limit)
   * - M5
     - The channel runs at reltol 1e-3 read the slow centre about 1.6% low, and the model's tables
       share that tolerance, so the agreement row cannot see it. Slow devices at 1.4 V and 70 C
       were never run.
     - medium
     - One slow ring-down with its model tables at reltol 1e-4 is a make target, and the crossing
       ss, 1.4 V, 70 C joins the other four.
     - ``make ringdown-tight``, ``make crossings``; figures in the design notes
   * - F12
     - The energy word is sized for whole counts, so it cannot hold a clamped square wave once the
       readout adds each ring's phase within its cycle.
     - serious
     - Not built yet. It belongs to the fine-phase readout, which widens the sums and the word.
     - nothing yet
   * - F13
     - A window node moves 5 to 20 ns before the count does, so a sample in that gap reads the new
       fraction with the old count, a whole count wrong.
     - serious
     - Not built yet. It belongs to the fine-phase readout (a second count half a ring cycle away,
       chosen by the decoded fraction).
     - nothing yet
   * - F14
     - Entering or leaving the wake-up ADC mode while running leaves the filter in a drifted state,
       and the frame that spans the change gives a false energy word.
     - medium
     - Not built yet. It belongs to the ADC mode (counters cleared through their synchronous
       release, no ``frame_valid`` for the frame that spans a change).
     - nothing yet
   * - F15
     - 68 flip-flops clocked at the ring rate took about 3.9 uW from their clock pins alone, against
       1.5 uW for the whole logic, and the parked DAC units always carried 31·(1 + 1 + 1/3)·I_u.
     - serious
     - Ripple counters clock only their first stage at the ring rate, with the Gray count from
       toggle flip-flops on the binary stages' rising edges and a release that stops clocking once
       it is done. The ring's gates are 10.8 um² a stage instead of 24, so the ring, the DAC units
       (and with them the parked units), the transconductor and the bias outputs run at half their
       current, on starving fingers of 4/20. The whole channel's power at tt, 1.8 V, code 15 has
       a row of its own, still missed at 9.73 uW against 6 uW and pending, mostly in the logic's
       combinational estimate. The window samplers belong to the fine-phase readout.
     - ``flow`` bench (row ``channel_power``, pending), ``power`` bench (vdda by block),
       ``make power-split``, ``make logic-transistors``; figures in the design notes, "Power by
       block"
   * - F16
     - The area budget was smaller than the parts that the plan keeps.
     - medium
     - Not built yet. Only the VCO pair is drawn, and the area table belongs to the work that draws
       the bias, the transconductor and the DACs.
     - nothing yet
   * - M6
     - With the ring clocks low until rst_n rose, the gate netlist's release latch stayed unknown,
       and so did every count.
     - minor
     - rst_n clears the release latch too.
     - ``logic`` bench (reset test's second channel)
   * - M7
     - Documents tied the trim code to the process, yet a code held over supply and temperature
       moves the centre out of range.
     - minor
     - The datasheet and README: the code is picked for process, supply and temperature.
     - datasheet, README
