# pecgate

pecgate is a hit-discriminator channel for SKY130. It turns the pulse of one
scintillator pad's photomultiplier into one hit bit per 25 ns bunch crossing,
with no dead time. Two gated OTA-RC integrators take alternate windows of a
20 MHz frame. Each window's integral is held on bottom-plate sampled
capacitors, and before every decision a capacitive subtractor removes 1/6 of
the previous window's held integral, so the tail of a large pulse is not
counted as a new hit. A preamplified StrongARM latch compares the result with
a threshold from a 7-bit res_high_po string DAC. A static range pin selects
0 to 50 mV or 0 to 250 mV peak input. The channel runs from one 1.62 to
1.98 V supply on 1.8 V devices, and is meant to be tiled sixteen times with
one shared bias and reference.

```
         +--------+ op, on +-----------------+ C_M +------------+   +---------------+
in   --->|        |---+--->| pg_integrator A |---->| sum node A |-->| pg_comparator |-- cmpa --+
inref -->| pg_s2d |   |    +-----------------+     +------------+   +---------------+          |
tp   --->|        |   |      C_S held A --> sum node B                                         v
         +--------+   |    +-----------------+ C_M +------------+   +---------------+   +--------------+
                      +--->| pg_integrator B |---->| sum node B |-->| pg_comparator |-->| pg_sequencer |--> hit
                           +-----------------+     +------------+   +---------------+   +--------------+
                             C_S held B --> sum node A                                  clk, rst_n in,
                                                                                        phases out
pg_dac: thr0..thr6 --> vthp, vthn --> C_T of pg_subtractor A and B, on the sum nodes
pg_bias: ib_* currents          pg_vref: vcm, vlo, dac_top, dac_bot
```

Each path's held C_S lands crossed on the other path's sum node, so it
subtracts from the next decision. The sequencer derives every phase from the
200 MHz clock on both edges and runs in each channel simulation as
sky130_fd_sc_hd cells, each the kit's layout extracted with its junction
areas and internal wiring.

## Results

Every row is judged in `signoff/pecgate.toml` with pg_integrator drawn and
extracted with capacitances (its layout key), so every bench that holds
pg_integrator simulates the extracted core at every corner; the other
blocks are schematics with junction areas and estimated wire loads between
blocks, and the sequencer's kit cells are their extracted layouts. The
core is the compact drawing of layout/pg_integrator.tcl, 57,425 um2 (goal
60,000 um2), on the circuit of commit d6ee7d2. Rows marked drawn come from
`signoff/pg_integrator.toml`, the drawn core alone. Runs named "sim 24"
are `signoff sim signoff/pecgate.toml BENCH --corner tt,ss_cold,ff_hot` on
2026-12-24 on these sources, and "sim 23" the same on 2026-12-23, for
benches whose blocks have not changed since. "ci 64a345b" is the whole
sign-off in `bash .ci/run` on a fresh clone of commit 64a345b with an
empty HOME; the rows that cite it (the DAC) use no block that has changed
since.

| Row | Limit | Figure | Corners | View | Run |
|---|---|---|---|---|---|
| function_typical, both ranges | 0 cases missed | 0 and 0 | tt | extracted core | sim 24 |
| function_corners, both ranges | 0 cases missed | 0 and 0 at every corner | all three | extracted core | sim 24 |
| power | at most 12 mW at tt | 8.97 mW (7.59 at ss_cold, 10.69 at ff_hot) | tt | extracted core | sim 24 |
| subtraction_ratio_strobe, at the latch strobe, worse of C_S0 and C_S1 | 0.16 to 0.18 | 0.1659 to 0.1674 | all three | extracted core | sim 24 |
| subtraction_ratio, settled 2 ns after the strobe, worse of C_S0 and C_S1 | 0.16 to 0.18 | 0.1661 to 0.1674 | all three | extracted core | sim 24 |
| range_gain_ratio, the core alone at the full scale of each range | 4.8 to 5.2 | 4.859 (ff_hot) to 4.926 (ss_cold) | all three | extracted core | sim 24 |
| range_gain_ratio_pad, from the pad through pg_s2d at the full scale of each range | 4.8 to 5.2 | 4.850 (ff_hot), 4.975 (tt), 4.980 (ss_cold) | all three | extracted core | sim 24 |
| inl_low, inl_high, from the pad | at most 2 % | at most 0.178 %, at most 1.41 % | all three | extracted core | sim 24 |
| dac_dnl, dac_monotonic | 0.5 LSB, 0 steps | at most 4.0e-5 LSB, 0 | all three | schematic | ci 64a345b |
| dac_dnl_mismatch, dac_monotonic_mismatch | 0.5 LSB, 0 steps | at most 0.058 LSB, 0 | tt, 30 samples | schematic | ci 64a345b |
| offset_sigma | at most 3 mV | 21.33 mV, not met; the 32 codes below zero (about 18 mV at tt) do not reach every chip's untrimmed offset | tt, 30 samples | extracted core | sim 24 |
| offset_path_difference | at most 5 mV at 3 sigma | 14.79 mV, not met | tt, 30 samples | extracted core | sim 24 |
| offset_gain | within 10 % | 8.4 to 45.6 %, against the first drawn core's typical gain, not met | tt, 30 samples | extracted core | sim 24 |
| integrator_release (offset bench) | at most 50 mV | 40.0 to 61.9 mV, 13 of 30 over, not met | tt, 30 samples | extracted core | sim 24 |
| noise (estimate) | at most 150 uV | 360.5 uV, not met | tt | extracted core | sim 24 |
| reference_hold | at most 10 mV | 4.1 to 9.7 mV, worst at ss_cold | all three, both ranges | extracted core | sim 24 |
| s2d_settling | at most 1.5 ns | 3.01 to 4.90 ns, not met | all three | schematic | sim 24 |
| s2d_output_cm | at most 20 mV | 1.5 mV to 42.1 mV (ff_hot), not met | all three | schematic | sim 24 |
| s2d_dm_margin, s2d_cm_margin | 60 deg, 45 deg | at least 69.2 and 49.9 deg | all three | schematic | sim 24 |
| integrator_dm_margin, integrator_cm_margin | 60 deg, 45 deg | at least 89.0 and 98.5 deg, the OTA on pg_bias's current with the compact core's extracted wiring as its loads | all three | schematic OTA, extracted wiring | sim 24 |
| vcm_buffer_margin, vlo_buffer_margin | 45 deg | at least 87.0 and 90.1 deg | all three | schematic | sim 23 |
| integrator_release_common, integrator_release_difference (reset_state) | at most 50 mV | 47.0 (tt) to 93.7 mV (ff_hot), not met; at most 7.7 mV | all three | extracted core | sim 24 |
| integrator_release_common_mismatch, integrator_release_difference_mismatch (reset_state) | at most 50 mV | 34.5 to 59.9 mV, 11 of 30 over, not met; at most 9.0 mV | tt, 30 samples | extracted core | sim 24 |
| integrator_window_common (reset_state) | at most 20 mV | 75.9 to 101.6 mV, not met (20.8 to 29.9 on the schematic, constant-gm current) | all three | extracted core | sim 24 |
| integrator_window_memory (reset_state) | at most 1 % | 0.99 (ss_cold) to 1.99 %, not met (0.05 to 0.12 % on the schematic, constant-gm current) | all three | extracted core | sim 24 |
| bias_startup | at most 2000 ns | worst 350.2 ns (ss_cold) | all three | schematic | sim 24 |
| injection_imbalance | at most 1 mV | 0.071 (tt) and 0.182 mV (ss_cold) | tt, ss_cold | extracted core | sim 24 |
| subtraction_ratio_drawn, injection_imbalance_drawn | as above | 0.1661 to 0.1674 and at most 0.182 mV (0.081 mV at ff_hot), the same extracted core as the rows above | all three | drawn | signoff run, 2026-12-24 |
| sequencer_reset, first_window, handoff, reset_state | 0 | 0, 0, 0, 0 | logic | RTL and mapped cells | sim 24 |
| model_agreement, sequencer_bench, flow rows | | not built yet | | | |

At tt in the low range the channel trimmed path A to code 39 and path B to
41 and set code 40. It measured a 50 mV tail residue of -0.03 mV equivalent
and a pile-up residue of 10.13 mV (sim 24). Everything that is not met or not
built yet is listed with its reason in `signoff/pending`, which `make
signoff` prints first. The records outside CI, at the crossings and on
five mismatch samples of the channel, are in `doc/crossings.rst`; they were
made on the schematic core and on the first drawn core, and only the
subtraction and range benches and pg_bias's start-up have been rerun on
the compact core.

The plots in `doc/plots` come from `make plots` (tt, schematic) and `make
layout-plot`. The first shows the pad signal, both latch inputs and hit over
eight windows. The second shows the DAC transfer and its DNL, and the third
the drawn pg_integrator. The datasheet is `doc/datasheet.rst`.

## Sign-off

The project needs the sign-off tool `signoff`, which judges every row of
`signoff/pecgate.toml` (the channel, kind models) against the
specification's locked limits in `signoff/pecgate.limits.toml`, and the
drawn core in `signoff/pg_integrator.toml` (kind analog, DRC, LVS,
extraction and its own locked row). It is a required tool and is not part of
this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Running it

On a fresh machine of the project's kind (Debian, with xschem, ngspice,
Magic, yosys, Icarus Verilog, signoff and the sky130A PDK under
`$PDK_ROOT`), the first command runs the main job, the channel at tt in the
low range, and prints its window table and decisions. The second runs every
test: the tcltest suite and both sign-off configurations. `bash .ci/run`
installs the remaining packages as root and then runs `make test`.

```
make channel
make test
```

`make` alone netlists the xschem cells into `build/cells/`, maps the
sequencer into `build/pg_sequencer.spice`, lists its kit cells in
`build/sequencer/cells.toml` for `signoff/pecgate.toml` to include, and
draws the core into `build/layout/`. A missing tool or PDK stops it with a message. `make
crossings` and `make channel-mismatch` run the records outside CI, and `make
switch-table` regenerates `doc/switch_table.rst`.

| Bench | What it runs | CPU time per run |
|---|---|---|
| channel | whole pecgate, 44 windows, trim on both paths and cases, extracted core | about 8 to 10 min a corner and range |
| offset | whole pecgate to window 6, one mismatch sample, extracted core | about 2.2 min |
| noise | .noise of the input stage, integrator and preamplifier | 40 s |
| reset_state | two extracted cores with the mapped sequencer, pg_vref, pg_bias, subtractors and comparators, 270 ns a range | about 2.7 to 2.9 min a corner, 50 s a mismatch sample (release only) |
| subtraction, range, linearity, injection | extracted pg_integrator alone, range and linearity also from the pad through pg_s2d with path B's core, subtraction at two amplitudes for each C_S | under 1.5 min each |
| s2d_loop, integrator_loop, vref_loop, startup | loop gains by injection, bias start-up | under 1 min each |
| dac | all 128 codes in .op | 10 s |
| sequencer | reset test in Icarus, RTL and mapped cells | 2 s |
| pg_integrator.toml | DRC, LVS, extraction, subtraction and injection on the drawn core, and its layout fault | about 3 min wall |

The whole of `bash .ci/run` took about 36 minutes on 8 cores (ci 64a345b),
over the 30-minute aim, 1942 s of it in the channel configuration's benches.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in, inref | input | pad signal and its reference, each terminated in 100 ohm and 1 pF |
| tp | input | test charge on each rising edge, flagged in the low range and not in the high range |
| clk | input | 200 MHz clock |
| rst_n | input | reset, active low, released to meet recovery to clk |
| rng | input | 0: 0 to 50 mV, 1: 0 to 250 mV |
| thr0..thr6 | input | threshold code, 32 is zero, about 0.55 mV equivalent a step in the low range at tt |
| hit | output | one bit per crossing |
| vdd, vss | supply | 1.62 to 1.98 V |

Counting the first rising clk edge that meets recovery after rst_n rises as
edge 1, path A's first window opens on edge 10. Windows then alternate
between the paths every 25 ns. A pulse belongs to a window if it starts in
it, and the window's hit bit is valid from 17.5 ns after the window closes
until the next bit is loaded 25 ns later. The first hit bit is path A's first
window.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and sub-blocks |
| spice | pg_channel and pecgate above the leaves |
| layout | the Magic Tcl script that draws pg_integrator |
| rtl, flow | sequencer SystemVerilog, its yosys script and SPICE writer, the switch table writer |
| benches | ngspice decks, one per row, the shared channel fixture and the crossing corners |
| signoff | sign-off configurations of the channel and the drawn core, locked limits, pending list |
| tests | tcltest suite, Icarus reset test, planted faults, test inputs in cases |
| doc | datasheet, design notes, design review, attempts on unmet rows, crossings, layout, switch table, plots |
