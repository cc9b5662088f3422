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
                   └──────── dout[3:0] ───│ rom_sa x4: isolation, latch, SR  │
                                          └──────────────────────────────────┘
```

## Results

Every circuit figure below comes from the extracted array (the drawn 16 x 26 array, capacitance only) with
the periphery as schematics. The rows were run with `signoff sim signoff/rom.toml BENCH --corner CORNER` on
code/rom.hex in the session that built this revision, and the array rows with
`signoff run signoff/rom_array.toml`. CI repeats every row at every corner with `signoff run`, and its report
is the one that counts.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| Words misread after calibration | 0 | 0 at every corner | all five | read |
| Start-up search fails | 0 | 0, cal_k = 2 at every corner | all five | read |
| Access time, eval to output at 90% | 6 ns | 3.99 ns worst (3.34 ns at tt) | ss_cold | read |
| Supply power at 50 MHz | 50 uW | 30.7 uW | tt | read |
| V_CS against K/(M+1+K)·VDD | 12% | 2.8% worst (1.4% at tt) | ff_hot | share |
| abs(V_REF - V_CS/2) | 25 mV | 7.3 mV worst (5.4 mV at tt) | ss_cold | share |
| '1' bitline kept through a 10 ns evaluate, read path | 85% | 102.9% (the node rises 11 mV) | ff_hot | retain |
| '1' bitline kept through a 10 ns evaluate, array alone | 85% | 96.8% | ff_hot | array (signoff/rom_array.toml) |
| Sense amplifier offset sigma, untrimmed | 12 mV | 7.2 mV over 100 samples | tt | offset |
| Reserved rows misread under mismatch | 0 | 0 in each of 30 samples, cal_k = 2 | tt | mismatch |
| Read energy against a full-swing read (stretch) | 50% | 102.4%, bitline share alone 45.6% | tt | energy |
| Wordline and column select faults, all rows and groups | 0 | 0 at every corner | all five | decode |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | none | logic |
| rom_cal routed by the stock flow, DRC and antenna violations | 0 | 0 | none | flow |
| rom_cal worst setup slack, 5% derate, 50 MHz | 0 ns | 0.84 ns (addr to a) | slow Liberty | flow |
| rom_cal worst hold slack, 5% derate | 0 ns | 0.12 ns (cal_fail) | fast Liberty | flow |
| rom_cal power after calibration (not a row) | none | 8.3 uW | typical Liberty | flow |
| Array DRC errors, LVS | 0, match | 0, 416 devices and 43 ports match | none | drc, lvs (signoff/rom_array.toml) |

The read energy row is a stretch row. At 16 rows the periphery (phase buffers, latches, decoders and four
amplifiers) costs about the same in both reads, so the ratio stays near 100%. The technique pays in the
hierarchical 64-row version. The bitline share alone is 45.6% against 28.8% from
K·(VDD - V_CS)/((M+1)·VDD), because the units are not linear, so a full-swing unit takes less charge than the
formula assumes.

The drawn array is shown in doc/rom_array.png (written by layout/rom_array_png.py, `make picture`).

Not built yet, and listed in `signoff/pending`: the Python model and its agreement row, and the planted faults
in the model and the logic.

## Logic on the stock flow

`make flow` takes rtl/rom_cal.sv through OpenROAD-flow-scripts on the ihp-sg13g2 platform, from synthesis
to the routed and filled layout, in build/flow, and prints the figures of the flow bench. The figures come
from standard cells and extracted wires, not from transistors. Setup and hold are timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on cells and wires, and the worst
of the two is printed. The power is taken at the typical Liberty corner (1.20 V, 25 C).

The clock gate rom_cal_clock_gate stays a latch and an AND in the RTL, so that Icarus needs no kit library.
Synthesis maps that instance onto the kit's integrated clock gate sg13g2_lgcp_1, and the bench fails if the
routed netlist holds anything else. The port budgets in flow/rom_cal.sdc assume the read timing of the
macro benches:

| Port | Budget | Reason |
|---|---|---|
| addr, rst_n | arrive by 1.5 ns | registers in the controller |
| dout | settles by 16 ns, holds until 9.5 ns of the next cycle | evaluate at 9.5 ns plus the 6 ns access time |
| a, k | settle by 3 ns | latched or decoded while pchg is high, from 0.5 to 4.5 ns |
| cal_done, cal_fail | settle by 10 ns | half the cycle for the controller |

The power figure describes normal reads after calibration. The clock gate then holds the search registers
still and cal_done passes addr to a. The controller is assumed to read a random word every cycle, so each
addr and dout bit toggles in half the cycles. The load on each output is 10 fF.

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

`.ci/run` calls `make test`, then runs `signoff run` on signoff/rom_array.toml (the drawn array alone: DRC,
LVS, extraction and its retention row) and on signoff/rom.toml (every row at every corner), prints the time
of each, and prints `signoff/pending`. `make bench BENCH=share` runs any other bench at one corner, and
`make crossings` runs the block benches at the crossing corners, which stay outside CI.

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
/usr/bin/time while other runs shared the machine, and the runs that CI makes of it. The planted column fault
reruns the decode bench at tt after the specification rows, and the planted layout fault reruns LVS alone.

| Bench | CPU minutes a run | Measured at | Runs in CI | CPU minutes in CI |
|---|---|---|---|---|
| read | 14.5 | sf_hot and fs_cold | 5 corners | 73 |
| mismatch | 7.3 a sample | tt, 30 samples 5 at a time | 30 samples at tt | 220 |
| share | 6.0 to 7.0 | tt, ff_hot, sf_hot, fs_cold | 5 corners | 33 |
| energy | 7.4 | tt | 1 | 7 |
| retain | 4.4 | ff_hot | 1 | 4 |
| offset | 0.1 a sample | crossings, 20 samples | 100 samples at tt | 10 |
| decode | 0.9 | crossings | 5 corners and the planted fault | 5 |
| array | 0.4 | ff_hot | 1 | 0.4 |
| logic | under 0.1 | none | 1 | 0.1 |
| flow | 1.1 (55 s wall on 2 threads) | none | 1 | 1.1 |
| units, read_below, retain_leak | 0.6, 14, 5 | tt, ff_hot and crossings | none | 0 |

That is about 350 CPU minutes, or 44 minutes on 8 cores if the runs were packed perfectly. The crossing
runs (`make crossings`) take about 70 CPU minutes and stay outside CI.

## Files

| Folder | Content |
|---|---|
| code/ | the ROM contents, rom.hex (64 lines of one hex digit, address 0 first) |
| spice/ | one subcircuit a file: rom_wldrv, rom_colmux, rom_share, rom_dummy, rom_sa and rom_core |
| scripts/ | rom_array.py, the code reader and array netlist writer (build/rom_array.spice) |
| layout/ | rom_array.py, the klayout.db script that draws the array from the code, and rom_array_png.py |
| rtl/ | rom_cal.sv, the start-up search and address mux |
| benches/ | ngspice decks, the co-simulation harness, the figures script and crossings.toml |
| flow/ | make fragments for the logic builds and the crossing runs, and rom_cal's stock-flow script, configuration and constraints |
| signoff/ | rom.toml and rom_array.toml, their locked limits and the pending list |
| tests/ | script tests, logic tests, cases and planted faults |
| doc/ | design review and design failures |
