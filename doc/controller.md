# Controller

The controller biphase_ctrl (`rtl/biphase_ctrl.sv`) drives the macro's EN, MUTE and POL pins from a 400 MHz clock. It powers the macro up on a burst request, keeps MUTE asserted while the bias settles, latches the polarity of each impulse in the gap before it, and powers the macro down again after the burst. Every output edge that it makes in normal operation falls on a strobe-marked clock edge, so it lands in the gap between two impulses. Each output is driven directly by a register.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 400 MHz clock |
| rst_n | input | asynchronous reset, active low, released through a two-stage synchroniser |
| burst_request | input | high for the length of a burst |
| pol_data | input | polarity of the next impulse, 1 passes and 0 inverts |
| strobe | input | high at exactly one rising clk edge in every 5 ns slot, at a fixed place in the gap |
| wake_count[3:0] | input | clock cycles from the EN rise to the first edge at which MUTE may be released |
| en, mute, pol | output | to the macro's EN, MUTE and POL pins |

All inputs except rst_n must be synchronous to clk. A strobe-marked edge is a rising clk edge with strobe high.

## Operation

The table gives what changes at a rising clk edge in each state. Reset acts at once, without a clock.

| State | Condition at the edge | What changes |
|---|---|---|
| Reset | rst_n low | en 0, mute 1, pol 0, power-down counter loaded with its full count |
| Power-down | counter not zero | counter counts down, en stays 0 |
| Power-down | counter zero, burst_request high, strobe-marked edge | en rises, the wake counter loads wake_count |
| Wake-up | en high, mute high | wake counter counts down |
| Release | strobe-marked edge, burst_request high, at least wake_count cycles (at least one) since the EN rise | mute falls, pol latches pol_data at the same edge |
| Active | every strobe-marked edge | pol latches pol_data |
| Burst end | strobe-marked edge, burst_request low, mute low | mute rises |
| Burst end | strobe-marked edge, burst_request low, mute high | en falls, counter loaded with its full count |
| Lost strobe | fourth edge after the last strobe, no strobe | mute rises, and en falls too if burst_request is low |
| Strobe back | strobe-marked edge, burst_request high, wake-up done | mute falls |

pol changes only at strobe-marked edges. The minimum power-down time is 4 cycles (10 ns) from the EN fall to the next EN rise. A reset loads the same full count, so a reset in mid-burst cannot shorten it, and a request that drops for a clock or two gives no short EN pulse. After a reset release the controller waits two cycles for its synchroniser and then the full power-down count, so the first EN rise comes at least 15 ns after the release.

Set wake_count to at least 4. The macro's gain and phase at 6.5 GHz settle within 4.04 ns of EN at the sign-off corners (slow) and within 4.815 ns over the crossings (slow_hot_low), in the wakeup bench of `bash .ci/run` on a clean clone, 2026-12-24, and of `make crossings` on the same tree (row wake_up, `doc/crossings.md`). Lower frequencies of the band settle later, and the output's DC level settles for longer. In the ctrl_burst bench at slow (`signoff sim signoff/biphase.toml ctrl_burst --corner slow`), the first impulse after the release correlated 0.902 with its input when it came 8.75 ns after EN (wake count 2), and 0.989 when it came 13.75 ns after EN (wake count 4).

The request is read only at strobe-marked edges and at the edge that finds a strobe lost. A request that drops for one clock at a strobe-marked edge mutes the macro for one slot, and one that drops at another edge is not seen. One slot without a strobe lets the next impulse pass with the polarity latched before, and the second slot without one asserts MUTE.

## Timing

Place the strobe-marked edge 1.25 ns after the centre of each impulse. The next edge is then 1.25 ns before the next impulse, and the controller makes no output edge there. With 1.0 ns from the clock to the output port (the flow's output budget), 0.5 ns for the buffer and wire to the macro pin and at most 0.87 ns from the POL pin to the quad drive, the quad drive has settled 1.4 ns before the next impulse. The POL setup and hold window of the macro around an impulse is not characterised yet, so this margin is not yet checked against it. The POL edge then reaches the pin 1.25 to 2.75 ns after an impulse centre, well inside the window of -0.04 to 4.14 ns in which the macro takes it without touching either impulse (`make pol-window`, recorded in `doc/pol_window.md`).

The flow (`flow/run.sh`, `make controller`) takes the RTL through the PDK's stock OpenROAD flow for ihp-sg13g2 at a 2.5 ns clock, repairing timing at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners together. The figures are then taken from the routed database by `flow/timing.tcl`, one corner a session, with parasitics extracted afresh and scaled by 1.11 at slow and 0.89 at fast, the constraints of `flow/constraint.sdc` and a 5% derate on cells and wires. Port delays count from the registers' mean clock arrival. Synchronous inputs arrive 0.1 to 0.6 ns after it, and outputs must reach their ports within 1.0 ns.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.291 ns | 0.670 ns |
| Worst hold slack | 0.320 ns | 0.131 ns |
| Slew, capacitance and fanout violations | 0 | 0 |

The routed controller has 112 cells (1822 µm² without fill) in a 108 µm square die, no routing DRC or antenna violation, and no marker of the kit's minimal KLayout deck apart from the 15 global density rules, which the finished chip meets with fill. `violations` leaves those 15 markers out and the flow's log prints their count. These figures come from the flow bench of the CI run named in the README (`bash .ci/run` on 2026-12-23), where it took 113 s on two cores.

## Testbench

The burst testbench (`benches/logic/biphase_ctrl_tb.sv`) runs the controller against the real-number model of the macro (`model/biphase_model.sv`) with the typical parameters. Gaussian monocycles (σ = 24.5 ps, 200 mV peak EMF) arrive every 5 ns from before the first EN rise to after the last burst. The strobe marks the edge 1.25 ns after each impulse, pol_data holds a random sign at each strobe-marked edge and the opposite sign between them, and each output reaches the model through 0.5 ns. These are parameters of the testbench, as are the window around an impulse (1.0 ns before and 0.5 ns after the centre) and the pass marks.

| Scenario | What it covers |
|---|---|
| Burst with wake count 0 | earliest release, request falling after the gap of an impulse |
| Burst with wake count 15, requested after the power-down time has run out | latest release, with EN low for 25 ns |
| Request low for one clock | at a strobe-marked edge, then at another edge |
| Burst with wake count 5 | one slot and then two slots without a strobe, request falling as the strobes stop |
| Burst with wake count 9 | reset in mid-burst with the request held |
| Burst with wake count 4, requested again as EN falls | the minimum power-down time, with EN rising exactly 10 ns after it fell and the first three impulses after the release passing with their sign |

The testbench keeps its own slot-by-slot record of which impulse must pass and with which sign, and fails:

- an impulse that passes or is blocked at the pins against that record (this includes the first impulse after the wake count);
- an EN, MUTE or POL edge at a model pin inside the window around an impulse centre;
- a passed impulse whose correlation with the input, signed by the latched polarity, is below 0.9 after the best alignment;
- a blocked impulse whose peak is above 10% of the median peak of the passed ones;
- EN still high 8 cycles after the request falls, or still low 40 cycles after it rises;
- EN low for less than 10 ns, from a reset as well as from a fall;
- an EN fall at a strobe-marked edge that MUTE did not already hold.

The reset test (`benches/logic/biphase_ctrl_reset_tb.sv`) asserts rst_n with the clock stopped and every input unknown, then runs the clock with the inputs still unknown, releases the reset, runs a burst and resets it in mid-burst with the inputs unknown again. It samples the outputs after every rising edge and between edges, counts each unknown or floating output, and also fails wrong reset values.

`bash benches/logic/run.sh DIR` compiles and runs both with Icarus Verilog and the kit's cell models, and prints `failures` (both benches) and `unknown_outputs`. The command bench `logic` runs it in signoff, and both benches must end with no failure and no unknown output. To run them against another copy of the model, set BIPHASE_MODEL and BIPHASE_MODEL_PARAMS to its source and parameter file.
