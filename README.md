# Charge-sharing boot ROM for IHP SG13G2

A 256-bit read-only memory macro for a microcontroller on IHP SG13G2: 64 words of 4 bits, one read a cycle
at 50 MHz, from 1.08 to 1.32 V and -40 to 105 C, on sg13_lv devices only. The bitlines never swing to the
rail. Each read shares the charge of K dummy bitlines, precharged to VDD, with the four selected bitlines
and a reference column C_H, which sets the swing to V_CS = K/(M+1+K)·VDD with M = 4. Joining C_H with an
empty column C_L gives the reference V_CS/2. Every capacitor is a copy of a bitline, so the swing follows a
ratio of columns. A start-up search in SystemVerilog raises K at power-up until two reserved rows read
correctly twice, then adds one guard step.

The technique follows "A Low Power Charge Sharing ROM using Dummy Bit Lines" (Journal of the Institute of
Electronics Engineers of Korea, SD, 2004), Section III.2 for the shared capacitors and Fig. 6 for the
four-input sense amplifier.

```
 addr[5:0] ──►┌──────────┐ a[5:0]  ┌───────────────┐ wl[15:0] ┌─────────────────────────────┐
 clk, rst_n ─►│ rom_cal  │────────►│ rom_wldrv     │─────────►│ rom_array 16 x 26           │
              │ (SV)     │         │ latch, NAND   │          │ bl[15:0] dbl[7:0] bh  bll   │
 cal_done  ◄──│ K search │ k[2:0]  │ predecode     │          └──┬────────┬───────┬────┬───┘
 cal_fail  ◄──│ addr mux │──────┐  └───────────────┘             │        │       │    │
              └────▲─────┘      ▼                                ▼        ▼       ▼    ▼
                   │       ┌──────────┐  bus   ┌──────────┐  ┌─────────────────────────┐
 pchg cs eval sae ─┼──────►│ rom_dummy│───────►│ rom_share│◄─│ rom_colmux 4:1, latch   │
 fs_test, vpre ────┼──────►└──────────┘        └────┬─────┘  └────────────┬────────────┘
                   │                          vh, vl (V_REF)         sn[3:0]
                   │                      ┌─────────▼──────────────────────▼─┐
                   └──────── dout[3:0] ───│ rom_sa: 4 latches, one sae chain │
                                          └──────────────────────────────────┘
```

## Headline results

Every figure below comes from the clean-clone CI run of 38f3e5e (`.ci/run`, exit 0 in 88 minutes). The
circuit figures simulate the extracted array and the three drawn read-path blocks (rom_sa, rom_share,
rom_dummy, capacitance only), with the wordline driver and column multiplexer as schematics and the wires
between blocks estimated (spice/rom_wires.spice). The model figure is the Python model against that core.

| Result | Figure | Run and view |
|---|---|---|
| Reads | 0 misread words of 64, K = 2 | read bench at every corner, CI run of 38f3e5e, extracted |
| Access, eval to dout at 90% | 5.54 ns at ss_cold, 4.36 ns at tt (limit 6 ns) | read bench, CI run of 38f3e5e, extracted |
| dout settled before the clk edge that samples it | 4.94 ns at ss_cold | read bench, CI run of 38f3e5e, extracted |
| V_CS against K/(M+1+K)·VDD, every word | 2.1% at sf_hot, 1.5% at ss_cold, 1.6% at tt (limit 12%) | share bench at every corner, CI run of 38f3e5e, extracted |
| V_REF - V_CS/2, every word | -3.6 to +19.2 mV over the five corners, +14.4 mV at tt (limit 25 mV either way) | share bench at every corner, CI run of 38f3e5e, extracted |
| Amplifier offset sigma, 100 samples | 6.75 mV at tt (limit 12 mV), 8.64 mV at ff_hot on the drawn amplifiers alone | offset bench and signoff/rom_sa.toml, CI run of 38f3e5e, extracted |
| Worst mean offset of a drawn amplifier, 100 samples | -3.54 mV, amplifier 0 at ff_hot (limit 5 mV) | signoff/rom_sa.toml, CI run of 38f3e5e, extracted |
| Supply power, all 64 words at 50 MHz | 39.1 uW at tt, rom_core alone (limit 50 uW; goal 20 uW, pending) | read bench, CI run of 38f3e5e, extracted |
| Read energy, word 0x0 | 729.9 fJ at tt, rom_core alone (row 400 fJ, pending after three attempts) | energy bench, CI run of 38f3e5e, extracted |
| Model against the transistors on V_CS | 7.9% at ss_cold, 4.6% at tt (limit 10%) | model bench at every corner, CI run of 38f3e5e, model against extracted |

## Datasheet

doc/datasheet.rst describes the macro: its blocks, pins and read cycle, the start-up search, the operating
conditions, every row of the specification with its figure, corner and source, the power and the energy
split by block, the Python model and the read-fail probability, and what was not run. The design review
with its runs is doc/design_review.rst, and the failures met during design are in doc/failures.rst.

## Set-up and use

You need the tools of this machine kind: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Icarus Verilog, Python 3 with NumPy and the klayout module, OpenROAD-flow-scripts under `$FLOW_HOME` with
Yosys, OpenROAD and KLayout, and `signoff`, the project's sign-off tool,
which is installed on the machine and is not part of this repository. Only the last line of `signoff run`,
`SIGNOFF PASS`, counts as signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make read` | builds the array netlist, the array layout and the logic, then runs the read bench at the typical corner (`CORNER=ss_cold` for another) |
| `make test` | installs pytest if it is missing, builds the same, and runs the script, layout and logic tests |

`.ci/run` calls `make test`, then runs `signoff run` on signoff/rom.toml (every row at every corner, with
the four drawn blocks extracted) and on the configuration of each drawn block alone (DRC, LVS, extraction
and its own rows): rom_array.toml, rom_sa.toml, rom_share.toml and rom_dummy.toml. It prints the time of
each and `signoff/pending`. `make bench BENCH=share` runs any other bench at one corner, and
`make crossings` runs the block benches at the crossing corners, `make sa-records` the amplifier offset
and noise at every corner, and `make records plots` the model's read-fail record and the datasheet's plots (`make plots` installs
matplotlib if it is missing).
These stay outside CI.

## Your own ROM code

The macro is signed off with code/rom.hex, which holds the worst cases that the benches need: the all-zero
and all-one words, one-hot and one-cold words in rows 0 and 13, and a column with fifteen '0' cells. To build
and sign off the macro for your own code, give its path in CODE:

```
make read CODE=path/to/boot.hex
make signoff CODE=path/to/boot.hex
```

The file holds 64 lines of one hex digit, address 0 first. Words 56 to 59 must be 0x5 and words 60 to 63
0xA, because the start-up search reads them; anything else is refused with the line at fault. CODE drives
the array netlist, the layout, the co-simulation builds and the figures scripts, and a figures script
refuses a build that was made from another code. The retain and array benches take the '1' whose column
holds the most '0' cells and print that count, and the energy bench reads the word with the most '0' bits.
No column can hold more than fifteen '0' cells, so the retention figures of code/rom.hex bound those of
any other code. The read of every word holds only for the code it was run with, so sign off your own.

## Run time

`.ci/run` prints the time of each configuration and of the whole run, which must stay under 60 minutes
on 8 cores. The table gives the CPU minutes of one `signoff sim` run of each bench, measured with
/usr/bin/time or from the process's CPU time while other runs shared the machine, and the runs that CI makes of it. Each planted fault
reruns only the row that must catch it: the column fault the decode bench, the dummy fault the model bench
at every corner, the guard-step fault the logic bench, and the layout fault LVS alone. signoff runs the three
faults of signoff/rom.toml side by side, two corners at a time each.

| Bench | CPU minutes a run | Measured at | Runs in CI | CPU minutes in CI |
|---|---|---|---|---|
| read | 13.1 to 13.6 | tt and ss_cold | 5 corners | 68 |
| mismatch | 6.2 a sample | tt, 2 samples | 30 samples at tt | 187 |
| share, every word | 18.2 to 20.2 with seven to ten other runs on the machine | tt and ss_cold | 5 corners | about 68, as the read |
| model | 2.2 | tt, with seven other runs | 5 corners and the planted dummy fault | 22 |
| energy | 7.3 | tt | 1 | 7 |
| retain | 4.6 | ff_hot | 1 | 5 |
| offset | 0.22 a sample | ss_cold, 100 samples | 100 samples at tt | 22 |
| decode | 0.9 | crossings | 5 corners and the planted column fault | 5 |
| array | 0.3 | crossings | 1 | 0.3 |
| logic | under 0.1 | none | 1 and the planted guard-step fault | 0.2 |
| flow | 1.1 (55 s wall on 2 threads) | none | 1 | 1.1 |
| offset, signoff/rom_sa.toml | about 0.17 a sample | tt and ff_hot, 100 samples each | 200 samples, 2 runs without mismatch, 2 for the planted fault | 35 |
| reference, signoff/rom_share.toml | about 0.5 | ss_cold and ff_hot | 2 | 1 |
| swing, signoff/rom_dummy.toml | about 1.7 | ss_cold and ff_hot | 2 | 3.5 |
| units, read_below, retain_leak, sa_noise, model_energy | 0.5, 14, 5, under 0.1, 2.5 | tt, crossings | none | 0 |

That is about 390 CPU minutes, or 49 minutes on 8 cores if the runs were packed perfectly. The share bench
has read every word since the reference's coupling to the sense nodes was found, so it now simulates as
long as the read bench. The read, share,
mismatch, energy and retain decks cap the transient step at 100 ps (doc/failures.rst), which costs about
1.13 times the CPU time of the uncapped read. Each bench's time-out in signoff/rom.toml is at least 2.5 times
its CPU minutes, so that a loaded machine does not end a run. The crossing runs (`make crossings`) take
about 130 CPU minutes, 22 to 26 of them for each of the three share runs, and stay outside CI. The clean-clone run of commit 9b0ce60 took 64 minutes, while other runs shared the machine
for its first quarter hour, and that of commit aa44723, alone on the machine, took 77 minutes: 64 minutes of
rows, in which the energy bench started last, and 12 of planted faults, most of them the dummy fault's model
runs at five corners two at a time. Both were over the 60 minutes that CI must hold. The clean-clone run of
commit 2615487, after the model bench's split, took 59 minutes with a few other runs on the machine for its
first ten: 50 minutes of rows and 8 of planted faults. It failed only because the planted column fault's
patch no longer matched the resized column decoder. The clean-clone run of 6d71515, which rebased that
patch, exited 0 in 59 minutes: 50 minutes of rows and 8 of planted faults.

The clean-clone run of 38f3e5e, with the share bench reading every word, took 88 minutes and 608 CPU minutes
on 8 cores (/usr/bin/time around `.ci/run`): signoff/rom.toml 77 minutes, rom_dummy 3, rom_sa 6, rom_share 1
and rom_array under 1. That is over the budget of 250 CPU minutes and 40 minutes on 8 cores, which the step
control of the whole-macro decks has not yet been brought to.

With the three read-path blocks drawn, the clean-clone run of 5cdf26c took 78 minutes, over the 60 held:
signoff/rom.toml 69 minutes (the extracted blocks slow each whole-macro run by about 22%), rom_array 1,
rom_dummy 2, rom_sa 5 (200 offset samples at about 0.17 CPU minutes each, two runs without mismatch and the
planted fault's two) and rom_share 1. The figures below are from before the drawing.

Three things keep it near the limit. Eight runs at once each take about 1.4 times their CPU time alone (a mismatch
sample 8.8 minutes against 6.2), so the rows' CPU minutes fill about 59 minutes of the 8 cores, 85% of it
in the transient benches with the co-simulated search. signoff starts the runs in the order of the rows in
the locked limits file, which puts the 100 offset samples ahead of the energy bench, and the energy bench then
ends the row phase. The model bench now leaves the periphery run, which fed no row, to the model_energy
bench, which shortens each planted-fault rerun of it by about a minute. Cheaper step controls were measured
and not taken: ngspice lowers trtol from 7 to 1 for the whole deck when the co-simulation's 'A' devices are
present, and raising it back (xtrtol 7, 3 or 2) moved the access time by 11 to 57 ps and the energy by 1.6 to
3.3 fJ, beyond the resolution of those rows; phase sources without breakpoints cut time points but not run
time (doc/design_review.rst, T7 under "Recorded runs").

## Files

| Folder | Content |
|---|---|
| code/ | the ROM contents, rom.hex (64 lines of one hex digit, address 0 first) |
| spice/ | one block a file: rom_wldrv, rom_colmux, rom_share, rom_dummy, rom_sa (the four amplifiers), rom_wires (the estimated wires between blocks) and rom_core |
| scripts/ | rom_array.py, the code reader and array netlist writer (build/rom_array.spice) |
| layout/ | one klayout.db script a drawn block: rom_array.py (the array, from the code), rom_sa.py, rom_share.py and rom_dummy.py, and picture.py for the documents' PNGs |
| rtl/ | rom_cal.sv, the start-up search and address mux |
| benches/ | ngspice decks, the co-simulation harness, the figures script and crossings.toml |
| flow/ | make fragments for the logic builds and the crossing runs, and rom_cal's stock-flow script, configuration and constraints |
| signoff/ | rom.toml, and one configuration for each drawn block (rom_array, rom_sa, rom_share, rom_dummy), their locked limits and the pending list |
| tests/ | script tests, logic tests, cases and planted faults |
| doc/ | design review and design failures |
