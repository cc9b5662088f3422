Charge-sharing boot ROM, IHP SG13G2
===================================

The macro is a 256-bit read-only memory for the boot code of a microcontroller on IHP SG13G2. It holds 64
words of 4 bits and reads one word a cycle at 50 MHz, from 1.08 to 1.32 V and -40 to 105 C, on sg13_lv
devices only. Its bitlines never swing to the rail. Every read shares the charge of K dummy bitlines,
precharged to VDD, with the four selected bitlines and a reference column C_H, which sets the bitline swing to

    V_CS = K / (M + 1 + K) · VDD,  M = 4

and joining C_H with an empty column C_L gives the reference V_REF = V_CS/2. The equation holds while V_CS
stays below the pass level of the share switches, which cut off above it and leave V_CS lower (see "Python
model"). All of these capacitors are copies of a bitline, so the swing follows a ratio of columns and not an
absolute capacitance. At power-up the start-up search rom_cal raises K until two reserved rows read correctly
twice, then adds one guard step.

The technique follows "A Low Power Charge Sharing ROM using Dummy Bit Lines" (Journal of the Institute of
Electronics Engineers of Korea, SD, 2004), Section III.2 for the shared capacitors and Fig. 6 for the
four-input sense amplifier.

Block diagram
-------------

::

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

.. list-table:: Blocks
   :header-rows: 1
   :widths: 15 25 60

   * - Block
     - File
     - Function
   * - rom_array
     - build/rom_array.spice, layout/rom_array.py
     - 16 rows by 16 data columns, 8 dummy columns, C_H and C_L. A '0' cell has its source contact to VSS,
       so every bitline carries the same drain load whatever the code. Written and drawn from the code.
   * - rom_wldrv
     - spice/rom_wldrv.spice
     - address latches for a[5:2], predecode and 16 wordline drivers whose row gates share one eval footer
   * - rom_colmux
     - spice/rom_colmux.spice
     - address latches for a[1:0] and the 4:1 NMOS column mux onto the sense nodes sn[3:0]
   * - rom_share
     - spice/rom_share.spice
     - phase buffers, discharge and precharge of the units, the share switches onto the bus, C_H and C_L
       and their join switch
   * - rom_dummy
     - spice/rom_dummy.spice
     - the thermometer decode of k in both polarities, transmission gates that pass p_cs and p_pchgb to
       the joined dummies alone, and eight dummy units with copies of every load of a data unit
   * - rom_sa
     - spice/rom_sa.spice
     - four four-input PMOS latch amplifiers with input isolation and SR output latches, under one sae chain
   * - rom_cal
     - rtl/rom_cal.sv
     - start-up search for K and the address mux, with a latch clock gate

Pins
----

.. list-table:: Analog core (spice/rom_core.spice)
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - vpre
     - supply
     - precharge supply of the dummies and of the full-swing read, tied to VDD
   * - a[5:0]
     - input
     - word address, latched while pchg is high
   * - k[2:0]
     - input
     - number of dummies joined, 1 to 7
   * - pchg, cs, eval, sae
     - input
     - read phases (below)
   * - fs_test
     - input
     - high for the full-swing test read, which precharges the bitlines to vpre and shares no charge
   * - dout[3:0]
     - output
     - data, held by the SR latch until the next sae. The access figures hold for one standard-cell input
       (sg13g2_buf_1) and no wire on each dout, as the benches load it. A heavier load lengthens the access.

.. list-table:: Start-up search (rtl/rom_cal.sv)
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 50 MHz clock, asynchronous reset, released through a two-stage synchroniser
   * - addr[5:0]
     - input
     - the controller's address, passed to a[5:0] once cal_done is high
   * - dout[3:0]
     - input
     - the core's data
   * - a[5:0], k[2:0]
     - output
     - to the core
   * - cal_done, cal_fail
     - output
     - the search has ended; it found no K that reads

Read cycle
----------

A read takes one 20 ns cycle. The bench sources give every phase 50 ps edges through kit buffers.

::

   ns      0  0.5      4.5 5.5     8.5 9.5   12                  19.5 20
   pchg    ___/‾‾‾‾‾‾‾‾‾\______________________________________________/‾
   cs      __________________/‾‾‾‾‾‾‾\______________________________________
   eval    ‾\_____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   sae     ‾‾‾\_____________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   dout    ======================================X== word ==================

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Phase
     - Action
   * - pchg, 0.5 to 4.5 ns
     - The address latches are transparent. The data units, C_H and C_L are discharged to 0 V, and the
       joined dummies and their amplifier-input copies are refilled from vpre. A dummy that is not joined
       keeps its precharge on and its share switch off, so it sits at vpre and switches nothing.
   * - cs, 5.5 to 8.5 ns
     - The four sense nodes, C_H and the K enabled dummies share charge on the bus, which gives V_CS.
   * - eval, from 9.5 ns
     - The selected wordline rises, and a '0' cell discharges its bitline. C_H joins C_L, which gives V_REF.
   * - sae, from 12 ns
     - The amplifiers' inputs are isolated, and two gate delays later the tails turn on and each latch
       compares its sense node with V_REF. The SR latch holds the result on dout. As sae falls, the tails
       turn off before the latches and inner nodes are cleared.

doc/read_waveform.png shows one read at ss_cold and K = 2 with the low-energy amplifier (model/plots.py, from
the model bench's core run in ``make records`` on this revision).

.. image:: read_waveform.png

Start-up search
---------------

After reset, rom_cal starts at K = 1. It reads the reserved words 56 to 63 (rows 14 and 15, holding 0x5 and
0xA in every column group) twice over. If every read matches, it raises K by one guard step, saturating at
7, and sets cal_done. At the first misread it raises K and starts the rows again. If K = 7 still misreads, it
sets cal_done and cal_fail. Each search step takes one cycle, so the search ends within about 20 cycles of
reset at the calibrated K = 2. Once cal_done is high, the clock gate stops the search registers and addr
passes to a. The reserved words are part of the code (words 56 to 59 must be 0x5, words 60 to 63 0xA).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply VDD, vpre
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Clock
     - 50 MHz, phases as above
   * - Devices
     - sg13_lv MOSFETs, MIM capacitors (cap_cmim) for the trims, IHP SG13G2 standard cells in the benches

The sign-off corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives), ff_hot (ff,
1.32 V, 105 C, bcs passives), sf_hot (sf, 1.08 V, 105 C) and fs_cold (fs, 1.08 V, -40 C).

Stability and start-up
----------------------

The macro holds no feedback amplifier and no self-biased block, so no loop-stability or start-up analysis
applies. The sense amplifier is a clocked latch whose positive feedback is meant to regenerate, and it is
cleared every cycle. Every reference level is a ratio of switched capacitors, and no bias current or bias
voltage is generated on chip. The only state that must come up at power-up is the start-up search, which
the reset test (tests/logic/tb_reset.sv) holds to known outputs from reset.

Specification
-------------

Every circuit figure below comes from the extracted array and the three drawn read-path blocks (rom_sa,
rom_share, rom_dummy; capacitance only), with the wordline driver and column multiplexer as schematics and
the wires between blocks estimated, from the clean-clone CI run of 38f3e5e named under "Runs" at the end.
The model figure comes from the Python model against the same transistors. The flow figures come from
standard cells with extracted wires.

.. list-table::
   :header-rows: 1
   :widths: 34 9 24 11 22

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - All 64 words read after calibration (read_typical, read_every_corner)
     - 0 misread
     - 0 at every corner, cal_k = 2
     - all five
     - read bench, extracted array
   * - Start-up search fails (startup)
     - 0
     - 0 at every corner
     - all five
     - read bench, extracted array
   * - Reserved rows under mismatch (reserved_rows_mismatch)
     - 0 misread
     - 0 in each of 30 samples
     - tt
     - mismatch bench, extracted array
   * - Access time, eval to 90% (access_time)
     - 6 ns
     - 5.54 ns worst, 4.36 ns at tt
     - ss_cold
     - read bench, extracted array
   * - V_CS against K/(M+1+K)·VDD over every word (vcs_error)
     - 12%
     - 2.1% worst, 1.6% at tt
     - sf_hot
     - share bench, extracted array
   * - abs(V_REF - V_CS/2) over every word (vref_error)
     - 25 mV
     - 19.2 mV worst (0xF, above V_CS/2), 14.4 mV at tt, all-zero words -3.6 to +2.5 mV
     - ff_hot
     - share bench, extracted array
   * - Amplifier offset sigma, 100 samples (sa_offset_sigma)
     - 12 mV
     - 6.75 mV
     - tt
     - offset bench, drawn amplifiers
   * - A '1' kept through 10 ns of evaluate (one_retention)
     - 85%
     - 99.8%
     - ff_hot
     - retain bench, extracted array
   * - Supply power at 50 MHz (supply_power)
     - 50 uW
     - 39.1 uW (goal 20 uW, pending)
     - tt
     - read bench, extracted array
   * - Read energy against a full-swing read (read_energy_ratio, stretch)
     - 50%
     - 96.7%, missed
     - tt
     - energy bench, extracted array
   * - rom_core's read energy, word 0x0 (read_energy)
     - 0.40 pJ
     - 0.730 pJ, missed and pending
     - tt
     - energy bench, extracted array
   * - dout settled before the clk edge that samples it (printed, no row)
     - above 0
     - 4.94 ns least, 6.13 ns at tt
     - ss_cold
     - read bench, extracted array
   * - Model against the transistors on V_CS, K = 1 to 7 (model_vcs)
     - 10%
     - 7.9% worst, 4.6% at tt
     - ss_cold
     - model bench: model, and the extracted array
   * - Wordline and column select faults (column_decode)
     - 0
     - 0 at every corner
     - all five
     - decode bench, extracted array
   * - Logic bench and reset test (logic_bench, logic_reset)
     - 0, 0
     - 0 failures, 0 unknown outputs
     - none
     - Icarus
   * - rom_cal routed by the stock flow (flow_violations)
     - 0
     - 0
     - none
     - OpenROAD flow
   * - rom_cal setup and hold slack, 5% derate (flow_setup_slack, flow_hold_slack)
     - 0 ns
     - 0.84 ns and 0.12 ns
     - slow and fast Liberty
     - OpenROAD flow
   * - Array DRC and LVS (signoff/rom_array.toml)
     - 0, match
     - 0 errors, 416 devices and 43 ports match
     - none
     - drawn array
   * - Array retention alone (array_retention, signoff/rom_array.toml)
     - 85%
     - 96.8%
     - ff_hot
     - array bench, extracted array

The read energy stretch row and the read_energy row are missed, and both stand in signoff/pending with the
20 uW goal on the supply power. Drawing the amplifiers and the dummy bank added about 215 fF of switched
wire, which the schematic estimates did not hold (doc/design_review.rst, "Drawn read path"). The supply
power is still inside its 50 uW row at tt. The next section's tables are those of the schematic blocks.

.. list-table:: The read bench at each corner, all 64 words after calibration (CI run of 38f3e5e, drawn blocks)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Misread words
     - Access (ns)
     - dout settled before the sampling clk edge (ns)
     - Supply power (uW)
   * - tt
     - 0
     - 4.36
     - 6.13
     - 39.09
   * - ss_cold
     - 0
     - 5.54
     - 4.94
     - 30.90
   * - ff_hot
     - 0
     - 3.82
     - 6.67
     - 50.68
   * - sf_hot
     - 0
     - 4.79
     - 5.69
     - 31.99
   * - fs_cold
     - 0
     - 4.94
     - 5.54
     - 31.10

At the ss, 1.08 V, 105 C crossing the read bench gave 0 misread words, access 4.84 ns and dout settled
5.66 ns before the sampling edge with the schematic blocks (``signoff sim benches/crossings.toml read
--corner ss_hot``). Of the crossings, only the share bench's were rerun with the drawn blocks
(doc/design_review.rst, "Crossing corners").

Power and energy
----------------

With the drawn blocks, the CI run of 5cdf26c gives rom_core 39.0 uW at tt in the read bench and 729.0 fJ in
the energy bench (amplifiers 281.2 fJ, phases 314.2 fJ, bitlines 89.3 fJ, wordline 41.2 fJ, column 3.0 fJ,
dummies 0.1 fJ). With the VSS line between each sn line and vh, this revision gives 39.1 uW and 729.9 fJ
(amplifiers 280.6 fJ, phases 314.3 fJ, bitlines 90.8 fJ, wordline 41.2 fJ, column 3.0 fJ, dummies 0.1 fJ). The
bitlines take 1.5 fJ more because V_CS is lower, so the K dummies are refilled from further down. The rest of
this section was measured with the schematic blocks and estimated wires before the blocks were drawn, and was
not rerun.

The figures in this section are rom_core's alone. The read bench gives rom_core's power while it reads every
word of the code (20.98 uW at tt, ``signoff sim signoff/rom.toml read --corner tt`` with the schematic blocks,
against 22.9 uW before the phase lines and the wordline path were taken to their floor, 27.9 uW before the
low-energy amplifier and 30.7 uW before the energy work), and the energy bench the energy of one read of the
word with the most '0' bits (0x0 in code/rom.hex) at the calibrated K, with each block on its own supply
ammeter (benches/energy_core.inc). rom_cal adds 8.3 uW after cal_done at 50 MHz (flow bench, typical Liberty
corner, with the controller reading a random word every cycle), about 170 fJ a read, as a line of its own. The
20 uW target on the read bench's figure is a goal in signoff/rom.toml, and it stands in signoff/pending: a
read of every word in turn turns the column selects, the address latches and the outputs over on fixed loads,
41 fJ a cycle above the energy bench's word (doc/design_review.rst, "Phase lines and wordline to their
floor").

.. list-table:: rom_core's energy per read by block, tt, extracted array (energy bench)
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - Charge-sharing read (fJ)
     - Full-swing read (fJ)
   * - Array and bitlines (vpre)
     - 65.3
     - 145.0
   * - Dummies (enables and share gates)
     - 0.7
     - 0.0
   * - Wordline path
     - 41.8
     - 41.6
   * - Column path
     - 3.0
     - 3.0
   * - Phase buffers and switch gates
     - 144.9
     - 96.3
   * - Amplifiers
     - 122.8
     - 120.7
   * - Total, rom_core
     - 378.4
     - 406.6

The dummies' figure is small in either sign: their enables are static, and a dummy that is not joined hands
a little charge back through its held gate as the bus moves. The energy bench by corner, run by hand with
``signoff sim signoff/rom.toml energy --corner C`` with the schematic blocks:

.. list-table:: rom_core's charge-sharing read by corner (energy bench, extracted array), fJ
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Total
     - Full-swing
     - Ratio
     - Amplifiers
     - Phases
     - Bitlines
     - Wordline
   * - tt
     - 378.4
     - 406.6
     - 93.1%
     - 122.8
     - 144.9
     - 65.3
     - 41.8
   * - ss_cold
     - 291.8
     - 301.8
     - 96.7%
     - 91.4
     - 115.1
     - 53.4
     - 30.1
   * - ff_hot
     - 508.9
     - 559.8
     - 90.9%
     - 175.7
     - 181.6
     - 85.2
     - 59.9
   * - sf_hot
     - 311.2
     - 335.0
     - 92.9%
     - 101.5
     - 116.6
     - 55.0
     - 35.4
   * - fs_cold
     - 299.6
     - 318.4
     - 94.1%
     - 94.0
     - 117.3
     - 53.5
     - 32.9

The energy work has four steps in the macro: the sixteen row gates share one eval footer, dis and p_cs are
single NOR stages, only the K joined dummies switch their share and precharge gates, the four amplifiers share
one sae chain with weak tails and small latch devices, and every phase driver, the row pull-ups, the wordline
drivers and the address logic are sized for what they drive. This took rom_core's read from 560.5 to 378.4 fJ
at tt, and the read_energy row (0.40 pJ at tt) was met with the schematic blocks. The phase lines stand at
144.9 fJ, of which 56 fJ is their estimated wire, inside the 140 to 155 fJ floor that the design review gives.

The charge-sharing read still takes 93% of the full-swing read. The bitlines take 45% of their full-swing
energy, but the periphery, which both modes pay, is 83% of a read. The stretch row is out of reach at 16
rows, and the design review gives the arithmetic. doc/energy_by_block.png plots the split of this
revision's energy bench at tt (model/plots.py, from ``make plots``).

.. image:: energy_by_block.png

Python model
------------

model/rom_model.py holds the model's equations, and model/bench.py is the model bench (``signoff sim
signoff/rom.toml model --corner C``, in CI, and ``model_energy`` for the energy, by hand). At each corner, the bench runs three simulations of the kit's
transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so that the model takes its parameters from the
corner that it predicts:

1. The blocks placed as in rom_core, with the phases idle and one node at a time forced through a slow ramp
   from 0 V to VDD and back (a sense node, C_H, C_L), or from a precharge at VDD down and back up (a dummy).
   K is held at 1 here, because a dummy that is not joined keeps its precharge on and would hold the
   forced node at vpre.
   The charge against voltage of each follows from the ramp currents. The units are not linear. Above
   VDD - Vtn, the mux device cuts the bitline off and the isolation devices cut off the amplifier gates, so
   a sense node takes 31.6 fF per volt up to about 0.6 V and far less above it (tt).
2. One share switch with both ends held at each level while its gate ramps up and back. This gives the
   charge that its channel and overlaps take as it turns on, Q_sw(V), about 1 fC at tt. A set of share
   fixtures with K switches from VDD onto a bus and one switch from the bus into each of five unit-sized
   MIM capacitors, through one cs window, gives the pass level at each K. Above that level the switches
   cut off. It is near 0.45 V at ss_cold.
3. The whole core with the extracted array, with K stepping from 1 to 7 every two reads and the reserved
   words alternating. V_CS is the mean of the four sense nodes 0.2 ns before eval in the second read at
   each K.

The model solves the share as charge conservation on the joined nodes, with the dummies giving charge from
VDD down and the sense nodes and C_H taking it from 0 V:

    M·[Q_S(V) - Q_S(0)] + Q_H(V) - Q_H(0) = K·[Q_D(VDD) - Q_D(V)] + (M + 1 + K)·Q_sw(V)/2

Half of the switch charge returns to the bus as the switches turn off and comes back at the next share.
If V exceeds the pass level at that K, the low side stops at the pass level and the dummies keep the rest.
Each sense node then takes half its own switch's charge as the switch turns off:

    V_CS = V - Q_sw(V) / (2·C_S(V))

The bench prints the worst error of the model against the core over K = 1 to 7 as model.vcs_error_pct.
doc/vcs_against_k.png shows both at every corner (``make records`` on this revision).

.. list-table:: Model against the transistors, worst over K = 1 to 7 (``make records`` on this revision)
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Error
     - Worst K
     - Pass level at K = 7
   * - tt
     - 4.6%
     - 7
     - 0.63 V
   * - ss_cold
     - 7.9%
     - 5
     - 0.44 V
   * - ff_hot
     - 1.7%
     - 7
     - 0.84 V
   * - sf_hot
     - 7.8%
     - 7
     - 0.53 V
   * - fs_cold
     - 7.8%
     - 6
     - 0.52 V

.. image:: vcs_against_k.png

Up to K = 4 the model meets the core within 2.3% at every corner but ss_cold, where it is within 3.2% up to
K = 3. The worst error falls where the switches clip. In model/records/read_fail.csv the core falls more
than 10% below K/(M+1+K)·VDD at K = 3 to 7 at ss_cold (0.3793 V at K = 4 against 0.48 V), at K = 5 to 7 at
sf_hot and fs_cold, and at K = 6 and 7 at tt (0.5847 V at K = 7 against 0.70 V), and never at ff_hot.
There the model is weak, because the pass level comes from a fixture whose dummies are held at VDD, while
the real dummies fall as they give charge. Before the VSS line was drawn between each amplifier's sn line and
vh, the model's error at K = 1 was 4 to 6% at every corner, with the core below the model. The unit ramp
counted each sense node's 1.5 fF to vh as load, while in the core that capacitance moved with vh through the
share. It now goes to VSS in both.

The model's reference equation joins C_H at V_CS with C_L from 0 V and leaves out the lift that the
selected wordline gives both reference columns, so the model's V_REF - V_CS/2 (-3.4 to -4.1 mV at K = 2)
is the trim's pull alone, where the share bench, which includes the lift, reads -3.6 to +19.2 mV over every
word at the five corners.

The model also gives the energy of a whole read (the model_energy bench, model/bench.py --energy, which
runs the first two simulations and, in place of the third, a short run of rom_core with an ammeter on each
block at K = 2 on the energy word). The bitlines come from the same charge curves (the K dummies refilled
from V_D, or the '0' sense nodes refilled from 0 V in the full-swing read). Every other block is a switched
capacitance from that run, charged to VDD once a read. Before the phase lines and the dummies were
redesigned, the model bench at tt gave 553.8 fJ and 534.6 fJ for the two reads, against 560.5 fJ and
547.5 fJ from the energy bench (1.2% and 2.4% low). With the schematic blocks, ``signoff sim signoff/rom.toml
model_energy --corner tt,ss_cold,ff_hot,sf_hot,fs_cold`` gives 380.8, 290.1, 515.0, 308.8 and 295.6 fJ for
the charge-sharing read, against 378.4, 291.8, 508.9, 311.2 and 299.6 fJ from the energy bench (+0.6%,
-0.6%, +1.2%, -0.8% and -1.3%).

Sense amplifier offset and noise
--------------------------------

The four amplifiers share one sae chain. sae drives track = NOR(sae, tail_on) and reset = NAND(sae,
track_b), so that track isolates the inputs and releases the clear devices two gate delays before reset
turns the tails on, and as sae falls the tails turn off before track clears the latches. Each amplifier has
a 0.45/0.25 um PMOS tail, four 1.6/0.25 um PMOS inputs, a latch of 0.4/0.2 um PMOS and 0.3/0.3 um NMOS, and
minimum clear devices on both latch outputs and both inner nodes, which hold the inputs in the reset bias of
the stubs and the dummies' copies. The weak tail lets the inputs integrate longer, which lowers the offset
and slows the decision.

The offset bench searches each amplifier's trip point with 100 fixed-seed mismatch samples. CI runs it at
tt. ``make sa-records`` runs it at every corner and writes model/records/sa_corners.csv with the noise
estimate.

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. benches/sa_noise.sp times the decision of a 10 mV input, then biases a held copy of
the amplifier at its balance with the gates at the level that the decision copy reaches, and integrates the
input-referred noise up to 1/(2·T), where T runs from the tail turning on until the outputs part by 10% of
VDD. Left to its own balance, the held copy's NMOS pair would sink the whole tail current and push the
inputs into deep triode, which gave a gain of 0.07 and a noise figure five times too high (9.4 mV at tt).
Noiseless common-mode sinks therefore hold its tail, inner and output levels at those of the decision copy,
and the deck fails if any of them misses by more than 5 mV. The deck selects the sparse solver, because
.noise fails under KLU. Both the offset and the noise transients run 8 ns past sae, and a run whose latch
has not decided by then fails.

.. list-table:: Sense amplifiers of e364657 (0.15 um tails), schematic, model/records/sa_corners.csv and the ``make sa-records`` logs
   :header-rows: 1
   :widths: 14 14 14 16 22 20

   * - Corner
     - Offset mean (mV)
     - Offset sigma (mV)
     - Noise estimate (uV rms)
     - sae to dout at 90% (ns), 100 samples
     - Noise window T (ps)
   * - tt
     - -1.07
     - 5.63
     - 1787
     - 1.25 to 1.39
     - 761
   * - ss_cold
     - -0.83
     - 4.65
     - 575
     - 2.24 to 2.57
     - 1291
   * - ff_hot
     - -1.29
     - 7.31
     - 2549
     - 0.93 to 1.01
     - 548
   * - sf_hot
     - -0.78
     - 6.08
     - 3065
     - 1.57 to 1.76
     - 924
   * - fs_cold
     - -1.02
     - 4.81
     - 635
     - 1.71 to 1.94
     - 1071

The table is of the amplifier that e364657 landed, with 0.15 um tails, and was not rerun after 5cdf26c
widened them to 0.45 um. The offset row's own figure on the present amplifier is 6.72 mV at tt in the CI
run of 5cdf26c, above the table's 5.63 mV. Each offset figure is over 100 samples. At the ff, 1.32 V, 105 C crossing with capacitors at wcs, 100 samples give a sigma of
7.34 mV (``signoff sim benches/crossings.toml offset --corner ff_passive_wcs --samples 100``). Every corner
meets the 12 mV of the offset row. The decision time runs from sae to dout at 90% with a full V_CS/2 input
of either sign. The read-fail record adds offset and noise as Gaussians and takes the offset as centred,
because the means are small against the margins.

Read-fail probability
---------------------

model/read_fail.py takes the model's V_CS at each K and corner, the model's reference error, the offset
sigma and noise of the amplifier record, and the '1' loss of the retain bench at ff_hot, where the cells
leak most (none: the node rises 10 mV). Each amplifier's offset is fixed for a part and the noise is drawn
again at every read, and the two add as Gaussians. A word of the code misreads where an amplifier's offset
reaches the smallest '1' or '0' margin over every word that it reads. The record is
model/records/read_fail.csv (``make records``).

.. list-table:: Read-fail probability of code/rom.hex, model/records/read_fail.csv
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Sigma (mV)
     - V_CS at K = 1 (V)
     - Fail at K = 1
     - Fail at K = 2
     - Calibrated K
   * - tt
     - 5.91
     - 0.196
     - 5.1e-59
     - below 1e-100
     - 2
   * - ss_cold
     - 4.68
     - 0.177
     - 4.0e-75
     - below 1e-100
     - 2
   * - ff_hot
     - 7.74
     - 0.215
     - 2.9e-42
     - below 1e-100
     - 2
   * - sf_hot
     - 6.81
     - 0.178
     - 2.5e-37
     - below 1e-100
     - 2
   * - fs_cold
     - 4.85
     - 0.175
     - 2.0e-69
     - below 1e-100
     - 2

Even at K = 1 the smallest margin is about 12 sigma (sf_hot), so the probability falls far below any
figure that a Gaussian tail can vouch for. The useful reading is the margin in sigma, and that every
K from 1 up reads.

.. image:: read_fail.png

The search picks the first K at which the reserved rows read, then one step more. The model predicts that
it picks K = 2 at every corner, the K that the read bench found at every corner in CI.

Logic
-----

rom_cal is checked by a self-checking testbench around a model of the ROM (tests/logic/tb_rom_cal.sv, every
first passing K from 1 to 8, late and unknown misreads) and by a reset test in Icarus that fails on any
unknown output. ``make flow`` takes it through OpenROAD-flow-scripts on the ihp-sg13g2 platform, from
synthesis to the routed and filled layout (flow/rom_cal_flow.py). Setup and hold are timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on cells and wires. The clock
gate stays a latch and an AND in the RTL, so that Icarus needs no kit library, and synthesis maps that
instance onto the kit's sg13g2_lgcp_1.

.. list-table:: Port budgets of flow/rom_cal.sdc
   :header-rows: 1
   :widths: 25 35 40

   * - Port
     - Budget
     - Reason
   * - addr, rst_n
     - arrive by 1.5 ns
     - registers in the controller
   * - dout
     - settles by 16 ns, holds until 9.5 ns of the next cycle
     - evaluate at 9.5 ns plus the 6 ns access time
   * - a, k
     - settle by 3 ns
     - latched or decoded while pchg is high, from 0.5 to 4.5 ns
   * - cal_done, cal_fail
     - settle by 10 ns
     - half the cycle for the controller

Layout
------

The array and the three blocks whose matching sets V_CS, V_REF and the offset are drawn. Each has a short
klayout.db script in layout/, which places the kit's MOS and MIM PCells one at a time from the sizes of the
schematic, and ``make layout`` writes every GDS under build/layout/. The schematics are the LVS references
and hold devices only. The wordline driver and the column multiplexer are not drawn.

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 16 18 16 50

   * - Block
     - Size (um)
     - Wiring (fF)
     - Matching
   * - rom_array
     - 27.87 x 13.11
     - not listed
     - one drain load on every column, the code in the program contacts alone
   * - rom_sa
     - 58.50 x 21.90
     - 227.5
     - each amplifier's inputs and stubs in one common-centroid row with end dummies, the latch mirrored
       with its out lines crossed once, equal gate nets, VSS shields between the inputs and between the
       sn line and vh
   * - rom_share
     - 33.08 x 12.70
     - 70.1
     - one unit cell for the six units, C_H and C_L side by side, the discharge row at the bitline pitch
   * - rom_dummy
     - 68.83 x 40.58
     - 389.9
     - one unit cell with its enable for the eight dummies, eight routes of 49.25 um with shields

Wiring is the total capacitance of the extracted netlist (capacitance only), from ``signoff run`` of the
block's own configuration on this revision. DRC finds no error in any block and LVS matches each.

The floorplan puts each block where rom_core joins it to the array, with the array's left VSS column at
x = 0 and its bottom edge at y = 0. The column multiplexer (not drawn) takes the 8 um under the data columns.

.. list-table:: Floorplan and block edges
   :header-rows: 1
   :widths: 14 22 64

   * - Block
     - Place (um)
     - Nets at its edges
   * - rom_share
     - x -10.1 to 23.0, y -20.7 to -8.0
     - top: bl0 to bl15, bh, bll on Metal2 at the array's 1 um pitch (x = 1 to 18); left: eval, sae, cs,
       pchg, fs_test, vpre on Metal3; bottom: p_pchg, p_pchgb, p_cs, p_eval, p_sae, bus, then sn0 to sn3
       at a 1.5 um pitch, vh and vl
   * - rom_sa
     - x -15.0 to 43.5, y -44.6 to -22.7
     - top: sn0 to sn3 on Metal2 at a 12 um pitch; bottom: dout0 to dout3 at the same pitch; left: sae,
       vl and vh on Metal3, whose lines run the block's width
   * - rom_dummy
     - x -12.7 to 56.1, y 13.1 to 53.7, mirrored so that its port edge faces the array's top
     - port edge: dbl0 to dbl7 on Metal2 at the array's 1 um pitch (x = 19 to 26), on the dummy columns'
       top ends; left: bus, vpre, p_cs, p_pchgb, k0 to k2 on Metal2

The nets between blocks keep estimated capacitance in spice/rom_wires.spice, which rom_core places, with
their floorplan lengths at 0.2 fF/um. The dummies' 49.25 um routes are drawn, and each sense-node route
is estimated at that same length (0.124 fF/um, as the drawn route extracts), so that the top routing
matches every sense node to its copy.

.. image:: rom_array.png

.. image:: rom_sa.png

.. image:: rom_share.png

.. image:: rom_dummy.png

Building the macro for your own code
------------------------------------

The macro is signed off with code/rom.hex, which holds the worst cases that the benches need. To build and
sign off the macro for your own code, give its path in CODE::

    make read CODE=path/to/boot.hex
    make signoff CODE=path/to/boot.hex

The file holds 64 lines of one hex digit, address 0 first, with words 56 to 59 at 0x5 and words 60 to 63
at 0xA. CODE drives the array netlist, the layout, the co-simulation builds and the figures scripts. The
read of every word holds only for the code that it was run with, so sign off your own.

What was not run
----------------

- The wordline driver, the column multiplexer and the top routing are not drawn. Their wires and the
  nets between blocks are estimated (spice/rom_wires.spice, 0.2 fF/um on the floorplan's lengths), and
  the column multiplexer's own wiring is missing from the data side while the dummies' copies of it are
  drawn.
- The block configurations simulate the rest of the read path as schematics, with the other drawn blocks'
  extracted wiring as lumped capacitors on their nets (benches/reference.sp and benches/swing.sp).
- The offset row is judged at tt in CI. The other corners come from ``make sa-records`` at e364657, which was
  not rerun after the SR latches and output buffers were made smaller, nor after 5cdf26c widened the tails
  to 0.45 um. The drawn amplifiers' own configuration runs tt and ff_hot.
- Of the crossings of ``make crossings``, only the share bench was rerun with the drawn blocks.
- On this revision, the read bench ran at tt and ss_cold alone, and the mismatch bench not at all, before
  the clean-clone CI run.
- Mismatch is run at tt alone, with 30 samples. The read-fail probability is the model's and has not been
  checked against a mismatch run at other corners.
- The amplifier noise is a small-signal estimate at the decision point, not a periodic noise analysis.
- The crossing corners of ``make crossings`` stay outside CI (doc/design_review.rst).
- The cause of the time-step stops inside ngspice was not traced further than doc/failures.rst records. The
  decks cap the step at 100 ps, and a deck without the cap can still stop.
- The read energy stretch row is missed, and the 20 uW power goal stands pending at 20.98 uW.
- The selected-group discharge of the design review's T3 was not built (doc/design_review.rst, "Phase lines
  and wordline to their floor").

Plots
-----

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Plot
     - Script
     - Made by
   * - doc/vcs_against_k.png
     - model/plots.py
     - ``make records plots``
   * - doc/read_fail.png
     - model/plots.py
     - ``make records plots``
   * - doc/energy_by_block.png
     - model/plots.py
     - ``make plots``
   * - doc/read_waveform.png
     - model/plots.py
     - ``make records plots``
   * - doc/rom_array.png, rom_sa.png, rom_share.png, rom_dummy.png
     - layout/picture.py
     - ``make picture``

Runs
----

The specification table and the read bench at each corner are the clean-clone CI run of 38f3e5e, with the
VSS line between each amplifier's sn line and vh. ``.ci/run`` on a clean clone with an empty HOME exited 0
in 88 minutes on 8 cores and 608 CPU minutes (signoff/rom.toml 77 minutes, rom_dummy 3, rom_sa 6, rom_share
1, rom_array under 1). signoff/rom.toml gave SIGNOFF OPEN with every row met but read_energy and the
supply_power goal, both pending, and all three planted faults caught (the dummy fault by model_vcs at
40.5%), and the four block configurations SIGNOFF PASS. These runs of this revision came before it and gave
the same figures:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Gives
   * - ``signoff sim signoff/rom.toml share --corner C`` at each of the five corners
     - V_CS and V_REF over every word
   * - ``signoff sim signoff/rom.toml read --corner ss_cold`` and ``--corner tt``
     - the access time, dout's settling and the supply power
   * - ``signoff sim signoff/rom.toml offset --corner tt`` and ``energy --corner tt``
     - the offset sigma and the read energy
   * - ``make records`` (the model bench at every corner, the retain bench at ff_hot with kept_pct = 101.46,
       and model/read_fail.py on them and the amplifier record) and ``make plots``
     - the model against the core, model/records/read_fail.csv, doc/vcs_against_k.png, doc/read_fail.png,
       doc/read_waveform.png and doc/energy_by_block.png
   * - ``signoff run`` of signoff/rom_sa.toml, rom_share.toml and rom_dummy.toml
     - DRC, LVS, the drawn amplifiers' offset and the planted amplifier fault, and SIGNOFF PASS for each
   * - ``make crossings`` runs of the share bench at ff_passive_wcs, ss_high_cold and ss_passive_bcs
     - the share crossings in doc/design_review.rst

The clean-clone CI run of 5cdf26c, before the VSS line, was on the extracted array and the three drawn
blocks. ``.ci/run`` on a clean clone with an empty HOME exited 1 after 78 minutes (signoff/rom.toml 69,
rom_array 1, rom_dummy 2, rom_sa 5, rom_share 1): every row was met but read_energy, which stands pending,
the four block configurations gave SIGNOFF PASS with the planted amplifier fault caught, and the planted
dummy fault was not caught, because its patch changed the dummy schematic, which the drawn bank no longer
simulates. The patch now changes the layout script (doc/failures.rst); that change was checked with one
model run at tt on a patched copy (model_vcs 42.0% against 4.0% without it) and not with a whole CI run. The runs below are earlier ones, with the schematic
blocks:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Gives
   * - ``.ci/run`` on a clean clone of 2615487 with an empty HOME: every row met (signoff/rom.toml spec 18 of
       18, in 50 minutes), the supply_power goal open and pending, and the planted column fault refused
       by patch, because it no longer matched the resized column decoder (exit 1 in 59 minutes, with a
       few of the runs below on the machine for its first ten minutes); SIGNOFF PASS for
       signoff/rom_array.toml
     - the specification table and the read bench at each corner
   * - ``.ci/run`` on a clean clone of 6d71515, which rebased that fault, with an empty HOME: exit 0 in 59
       minutes on 8 cores (signoff/rom.toml 58, of which spec 50 and the planted faults 8), SIGNOFF OPEN for
       signoff/rom.toml with every row met, 3 of 3 faults caught and the supply_power goal pending, SIGNOFF
       PASS for signoff/rom_array.toml
     - the same figures, the planted faults and the CI time
   * - ``make sa-records``, at the revision that landed the low-energy amplifier
     - model/records/sa_corners.csv and the decision times
   * - ``signoff sim signoff/rom.toml energy --corner C`` at each corner
     - the energy by block and by corner
   * - ``signoff sim signoff/rom.toml model_energy --corner tt,ss_cold,ff_hot,sf_hot,fs_cold``
     - the model's energy of a whole read against the energy bench
   * - ``make crossings`` and ``signoff sim benches/crossings.toml read --corner ss_hot``
     - the crossings table in doc/design_review.rst and the read at ss, 1.08 V, 105 C
   * - ``signoff sim benches/crossings.toml offset --corner ff_passive_wcs --samples 100``, at the revision
       that landed the low-energy amplifier
     - the offset sigma at the ff, 1.32 V, 105 C, capacitors-at-wcs crossing
