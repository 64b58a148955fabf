# epiresidualcount

epiresidualcount is a pulse-frequency-modulation readout channel with residual-time counting for a 256-element InGaAs linear spectral sensor, in SKY130 at 1.8 V. A capacitive transimpedance amplifier (CTIA) integrates the detector's photocurrent on a 50 fF MIM feedback capacitor. Each time its output reaches the 1.2 V threshold, a one-shot closes the reset switch for about 25 ns and removes a packet of Cf (1.2 V - 0.6 V) = 30 fC. The control logic counts the resets N during a window of Tc = 10 us and then counts the 20 MHz clock cycles n until the next reset, and the half-cycle bit h tells in which half of the last cycle it came. The fused code is the number of packets per window, as the logic's counts give it:

    N_out = Tc (N + 1) / T,    T = Tc - 1/f + (n + h/2 - D + 1/4) / f

T is the time from frc falling to reset N + 1. The half-cycle bit h is set when a second synchroniser on the falling clock edge shows that this reset came in the later half of its clock period, D = 2 cycles takes off the capture latency that n counts while the reset passes the synchroniser, and the quarter cycle centres the rounding of T, which then stays within a quarter cycle (12.5 ns). At 2 nA the first reset comes after about 15 us, so a plain pulse count reads zero, while the fused code resolves half a clock cycle as 0.17%.

```
 detector           +-------------------- core --------------------+
 10 pF, 4 Gohm      |  Cf 50 fF MIM                                 |
 I_ph ---+---in-----+--||--+--[TG reset switch]--+                  |
         |          |      |                     |                  |
 vref --(+) OTA ----out----+------------- comparator --- shaper ------- pulse --> control logic
          folded    |                      ^ vth          |  rst, boost            (count N, n, h)
          cascode   +----------------------+--------------+--> switch, OTA boost
          ^ bias                                           frc <------------------ control logic
```

## Use

Each command does its own set-up. The ones that simulate the channel build the co-simulation library of the logic and draw the core from source first.

| Command | What it does |
|---|---|
| `make channel` | Runs the whole channel at the typical corner (three channels at 2, 5 and 20 nA with their logic, 22 us) through `signoff sim`, then prints the fused codes `code_2n`, `code_5n` and `code_20n`, their errors against the line (the logic's own, both clock-rounding extremes and the worst of them), and the dead time with its three parts. `signoff sim` judges every row of the bench at tt, also rows that belong at other corners, and its status is printed beside them. The command fails only when the channel's post script prints no codes. |
| `make gds` | Draws the core into `build/gds/core.gds` with `layout/core.py`. |
| `make implants` | Checks the drawn core against the kit's implant enclosure rules nsd.5a and psd.5a (0.125 um around diffusion and tap, except at a butting edge) with `layout/implants.py`, since the sign-off's DRC decks lack them. |
| `make core` | Runs `signoff run signoff/core.toml`: DRC, LVS and extraction of the core, and its delay row on the extracted netlist. |
| `make model` | Runs the model bench at the typical corner: the block runs that give the model's parameters, and the channel at 2, 5, 10 and 20 nA against the model. |
| `make logic`, `make reset` | Run the self-checking logic testbench (Verilator) and the reset test (Icarus). |
| `make flow` | Runs the OpenROAD flow of the logic into `build/flow`. |
| `make datasheet RUN=...` | Redraws `doc/transfer.png` from a whole sign-off run's `build/signoff/channel/spec` folder (`SPEC=` names another) and prints its rows by corner. RUN names the run on the plot. It installs matplotlib into `build/venv` from PyPI. |
| `make linearity` | Prints the model's error against the line from 0.1 nA to 20 nA at each corner, with the parameters of the same run. |
| `make test` | Runs the Python tests, the implant check of `make implants`, and then `signoff run` on `signoff/core.toml` and `signoff/channel.toml`, the project's sign-off. CI runs it after `make channel`. |
| `make crossings` | Runs each block's shortest bench at two crossings of the supply, temperature and passive ranges that the sign-off corners leave out (`benches/crossings.toml`), and writes a table of the rows to `build/crossings/table.rst`. CI does not run it, and its results are kept in `doc/crossings.rst`. |
| `make stepfit` | Runs ota_step and channel_mc at tt on the same seeds and fits the 20 nA code against the OTA's boost step. |
| `make picture` | Redraws `doc/core_layout.png` from the GDS. |

The project needs these tools on the path: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), a C++ compiler, GNU make, Python 3 with venv, and `signoff`, the sign-off command installed on this machine. The SKY130 PDK must be under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. `make test` installs pytest into `build/venv` from PyPI.

`signoff run` runs every bench at the corners of the locked limits (tt, ss_cold, ff_hot, ss_hot, ff_cold and the crossings ss_cold_low_rc and ff_hot_low_supply), with fixed-seed mismatch where a row has samples, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in `signoff/pending`, which CI prints, and is not a sign-off.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | `cells/bias.spice` | cascode mirror fed by the 5 uA bias input, which also sends 1 uA to the comparator |
| ota | `cells/ota.spice` | PMOS-input folded cascode, boosted during the first part of a reset by switched units on their own gate line |
| comparator | `cells/comparator.spice` | complementary self-biased first stage with matched followers ahead of its PMOS pair, two gain stages whose tails copy the current from the bias block, a mirror output stage and inverters |
| shaper | `cells/shaper.spice` | one-shot with a current-starved MIM delay chain, and a boost stage of its own |
| core | `cells/core.spice` | comparator, shaper, lvt transmission-gate reset switch and Cf, drawn by `layout/core.py` |
| channel | `cells/channel.spice` | bias, ota and core |
| control | `rtl/conversion_control.sv` | window, Gray-coded pulse capture on both clock edges, the two 16-bit counters and the half-cycle bit |
| fusion | `epiresidualcount/fusion.py` | fused code and errors against the 5 nA line from a channel run |
| model | `epiresidualcount/model.py` | behavioural model of the channel: packet, residue, dead time, offsets, comparator noise, the logic's counts and the fused code |

## Results

The figures below come from the CI run of commit 6806129 on a clean clone with an empty HOME (`bash .ci/run`, which runs `make channel` and then `signoff run` on `signoff/core.toml` and `signoff/channel.toml` whole). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, high R and C), ff_hot (ff, 1.89 V, 70 C, low R and C), ss_hot (ss, 1.71 V, 70 C, high R and C), ff_cold (ff, 1.89 V, -20 C, low R and C), ss_cold_low_rc (ss, 1.71 V, -20 C, low R and C) and ff_hot_low_supply (ff, 1.71 V, 70 C, low R and C), and mismatch rows use fixed seeds at tt. The core ended SIGNOFF PASS and the channel SIGNOFF OPEN, with every miss listed in `signoff/pending`. Worst means the worst corner, and the figures by corner are in `doc/datasheet.rst`.

In the netlist column, extracted means that the bench simulates the core as Magic extracts it from `build/gds/core.gds` (capacitance only) with bias and OTA on the schematic, which carries estimated wire loads, and schematic means that the bench contains no core. Model means the model with the parameters that the model bench takes from block runs at the same corner, RTL a simulation of the logic's source, and routed the logic after the OpenROAD flow.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| fused code at 5 nA (code_5n_tt) | 1.35 to 1.95 | 1.448 | | extracted | met |
| fused code at 5 nA, every corner (code_5n) | 1.1 to 2.3 | 1.448 | 1.245 (ss_hot) | extracted | met |
| fused code at 2 nA against the line (fused_2n) | within 2% | +1.24% | +3.28% (ss_cold_low_rc) | extracted | open at the two crossing corners |
| the same at tt, ss_cold, ff_hot, ss_hot and ff_cold (fused_2n_held, own) | within 2% | +1.24% | +1.61% (ff_cold) | extracted | met |
| pulse count alone at 2 nA (pulse_only_2n, stretch) | within 2% | -100% | | extracted | printed |
| fused code at 20 nA against the line (fused_20n) | within 3% | -2.60% | -4.17% (ss_cold_low_rc) | extracted | open at ss_cold_low_rc, ff_hot_low_supply and ff_cold |
| the same at tt, ss_cold, ff_hot and ss_hot (fused_20n_held, own) | within 3% | -2.60% | -2.60% (tt) | extracted | met |
| comparator offset sigma, 30 samples (comp_offset_sigma) | 3 mV | 3.20 mV | | extracted | open |
| fused-code sigma at 20 nA, 25 samples (code_sigma_20n) | 1.5% | 1.38% | | extracted | met |
| crossing to switch closing at 20 nA (reset_delay) | 15 ns | 11.1 ns | 13.8 ns (ss_hot) | extracted | met |
| CTIA phase margin, switch closed (ctia_pm) | 55 deg | 83.8 deg | 82.7 deg (ss_hot) | extracted | met |
| supply current at 20 nA (idd_20n) | 160 uA | 156.9 uA | | extracted | met |
| comparator start-up (comp_startup) | 5 us | 0 us | 0.67 us (ss_cold) | extracted | met |
| OTA boost step sigma, 30 samples (boost_step_sigma, own) | 50 uV | 36.3 uV | | schematic | met |
| smallest folding-branch current (fold_min, own) | 6 uA | 12.65 uA | 12.43 uA (ff_hot_low_supply) | schematic | met |
| folding-branch current in every sample (fold_min_mc, own) | 6 uA | lowest 9.62 uA | | schematic | met |
| CTIA phase margin with boost on (ctia_pm_boost, own) | 55 deg | 81.9 deg | 80.6 deg (ss_hot) | extracted | met |
| output node capacitance (cout_max, own) | 36 fF | 41.9 fF | 50.9 fF (ss_hot) | extracted | open |
| input error at the switch opening, 30 samples (reset_settle_sigma, own) | 21 uV | 71.0 uV | | extracted | open |
| input error at the opening, natural less forced reset (dump_settle, own) | 13 uV | 109.6 uV | 224.6 uV (ff_hot_low_supply) | extracted | open |
| reset residue at every corner (residue, own) | within 0.5% | +1.36% | +5.18% (ss_cold_low_rc) | extracted | open |
| reset residue at ff_hot (residue_ff, own) | within 0.5% | | -0.15% (ff_hot) | extracted | met |
| core delay, out ramped through 10 kohm (core_delay, own, `signoff/core.toml`) | 15 ns | 10.9 ns | 13.0 ns (ss_hot) | extracted | met |
| model against the transistors at 2, 5, 10 and 20 nA (model_agree) | 1% | 0.15% | 0.65% (ff_hot_low_supply) | model and extracted | met |
| fused code at 0.5 nA against the line (fused_05n_model, stretch) | within 3% | +1.17% | +3.30% (ss_cold_low_rc) | model | printed |
| logic testbench mismatches, 282 conversions (logic_failures, logic_checks) | 0, at least 200 | 0, 282 | | RTL | met |
| unknown outputs in the reset test (logic_reset) | 0 | 0 | | RTL | met |
| routing violations of the logic (flow_drc) | 0 | 0 | | routed | met |
| setup slack at the slow corner, hold slack at the fast corner, 5% derate (flow_setup, flow_hold) | 0 ns | 23.81 ns, 0.105 ns | | routed | met |

The 20 nA and 2 nA errors are the worst of the logic's own code and of both clock roundings at their quarter-cycle bound. The logic's own 20 nA code is -2.39% from the line at tt, -2.43% at ss_cold, -2.21% at ff_hot, -1.94% at ss_hot and -2.77% at ff_cold. The dead time solved from the 5 nA and 20 nA codes is 56.5 ns at tt (11.1 ns crossing to switch, 24.3 ns closed, 21.0 ns recovery), 63.9 ns at ss_cold, 45.0 ns at ff_hot, 52.9 ns at ss_hot and 59.1 ns at ff_cold. At the crossing corners ss_cold_low_rc and ff_hot_low_supply it is 83.8 ns and 67.9 ns, and the transfer rows miss there, because the first interval follows a forced reset that leaves the input settled, while every later one follows a natural reset that leaves 5.2% and 3.5% of the packet on Cf. The 20 nA row also misses at ff_cold (-3.09%), where the residue is 1.9% of the packet and the 2 nA row holds (+1.61%). Ending both resets alike needs a boost that settles the dump within the closed time, and with this OTA every such boost tried changes the OTA's offset between boost and static by 140 uV or more, which breaks the code sigma (`doc/failures.rst`, Equal packets). fused_2n_held and fused_20n_held keep the two transfer rows binding where they are met while the specification's rows are open.

The drawn core is 2976 um2 and passes the sign-off's DRC in KLayout and Magic, the project's own check of the kit's implant enclosure rules nsd.5a and psd.5a, which neither of those holds (`make implants`), and LVS in Netgen. The four planted faults are caught: Cf's plates swapped in the layout (LVS), a sink unit of the OTA wired to the sink diode (fold_min), the shaper's delay capacitors drawn at twice their area, which doubles t_p (fused_20n_held), and a start taken before frc has been high for four cycles (logic_failures). The model bench gives the model's parameters at each corner and its error breakdown, and `doc/datasheet.rst` has the transfer curves, offsets, supply current, area and the model's linearity. The crossings run is in `doc/crossings.rst`. The whole CI run took 20.2 minutes of wall time and 100.6 minutes of CPU time on 8 cores.

## Benches

Every bench but the four commands is a plain ngspice deck in `benches/`. The detector is 10 pF and 4 Gohm between `in` and `vref`, with the photocurrent drawn from `in`. The references come through 1 kohm with 1 nF, the bias current through 20 Mohm with 2 pF, and the clock through 50 ohm with 2 ns edges. rst_n is held low for the first 1 us.

| Bench | Figures | Content |
|---|---|---|
| channel | code_5n, err_2n_pct, err_20n_pct, idd_20n_ua, dead_ns and its parts, residue_pct | three channels and their logic at 2, 5 and 20 nA, 22 us |
| channel_mc | code_20n | one channel at 20 nA under mismatch, 14 us |
| offset | offset_mv | the core's comparator trip point on a 1 mV/us ramp about vth |
| delay | delay_ns, comparator_ns, shaper_ns, tp_ns, boost_ns | CTIA and core on the 20 nA ramp, crossing to switch closing, split where the comparator's output crosses half supply |
| loop | pm_deg | CTIA loop gain with the switch closed and 10 pF at the input |
| loop_boost | pm_deg | the same loop with boost held on |
| ota_step | vos_off_mv, vos_on_mv, step_uv, fold_min_ua | OTA offset with boost off and on at DC, and its smallest folding-branch current |
| reset_settle | dump_uv, err_uv | input node at the reset switch opening against its value 300 ns later, 20 nA: after the forced reset, after the first and second natural resets, and the first natural less the forced one (`dump_uv`) |
| cout | c_out_ff | capacitance of the integrator output with the OTA and core in place, at 0.6, 0.9 and 1.15 V |
| startup | settle_us | the core's supply current after a 10 us supply ramp |
| core_delay | delay_ns | the core alone, out ramped at 0.4 mV/ns through 10 kohm (`signoff/core.toml`) |
| model (command) | agree_max_pct, err_05n_pct, the model's parameters and its error breakdown | `epiresidualcount/model_bench.py`: the block runs in `benches/model/` and delay, offset and cout at the corner, offset and ota_step over 20 fixed seeds for the sigma terms, then the channel at 2, 5, 10 and 20 nA compared with the model |
| logic (command) | failures, checks | `benches/logic.sh`: a Verilator testbench (`benches/logic_tb.cpp`) around `rtl/conversion_control.sv`, with pulse trains and expected N, n, h and done from the model (`epiresidualcount/logic_cases.py`) |
| reset (command) | unknowns | `benches/reset_tb.sv` in Icarus: unknown output bits during and after reset, through a conversion and a reset in mid-conversion |
| flow (command) | drc_errors, setup_slack_ns, hold_slack_ns | `flow/run.sh`: the stock OpenROAD flow on sky130_fd_sc_hd, then slack on the routed layout at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate |

In `signoff/channel.toml` the core is a drawn leaf: every bench that contains it simulates the netlist that Magic extracts from `build/gds/core.gds`, with capacitance only. Bias and OTA stay schematic and carry estimated wire loads.

The channel bench writes its waveforms to `channel.dat` in the run folder, and `epiresidualcount/fusion.py` computes the figures from it. The errors at 2 nA and 20 nA are the worst of the logic's own code and of the codes with both clock roundings at either end of their quarter-cycle bound, taken from the analog reset edges of the same run. A conversion that ends without done fails the run.

The dead time T_d is solved from the mean periods P of the 5 nA and 20 nA channels as P = Q0 / I + T_d, where Q0 is the packet. The post script prints it (`dead_ns`) with its three parts, each a mean over the natural resets of the 20 nA conversion:

| Part | Figure | From |
|---|---|---|
| crossing to switch | `dead_crossing_ns` | `out` crossing `vth` to the switch gate `rst` rising through half supply |
| switch closed | `dead_closed_ns` | `rst` rising to `rst` falling through half supply |
| recovery | `dead_recovery_ns` | the rest of T_d: the CTIA's recovery after the switch opens, and the change of the residue with current |

## Documents

- `doc/datasheet.rst`: the channel's datasheet, with its transfer curves (`doc/transfer.png`).
- `doc/design_review.rst`: the review of the plan, with the test that covers each case.
- `doc/failures.rst`: design failures met on the way, with their causes and fixes.
- `doc/crossings.rst`: the crossings run.
- `doc/core_layout.png`: the drawn core.
