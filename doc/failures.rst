Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and the fix that closed it.

Dummy unit short of the data unit
---------------------------------

The first units bench at tt gave a dummy effective capacitance of 21.5 fF against 25.9 fF for a data unit,
and V_CS came out 0.303 V against 0.343 V at K = 2 (-12%). A dummy gives up its charge between VDD and V_CS,
while a data unit takes charge between 0 V and V_CS. Over the dummy's swing the copies of the amplifier
inputs are cut off until the node falls below VDD - Vtn, and the junctions are smaller at high reverse bias.
Each dummy now carries a 1.5 um by 1.5 um MIM trim capacitor, which brings it to 24.0 fF against 24.0 fF.

Amplifier input copies biased as inverted gates
-----------------------------------------------

The input copies on the sense nodes and dummies first had their PMOS source and drain on VDD, so their
gates sat in inversion. The real amplifier inputs sit in reset with their inner nodes cleared to VSS and
carry far less gate charge, so each sense node came out 1.4 fF above C_H. The copies now have source and
drain on VSS, as the real inputs have in reset, and C_U and C_H agree within 0.5% at tt.

Deck simulated twice
--------------------

A deck with both a .tran card and a run command in its .control block was simulated twice in batch mode,
which doubled its CPU time. The decks now start the transient from the .control block alone.

Read bench too slow for CI
--------------------------

With method=gear and reltol=1e-4 the whole macro took about 12 s of CPU a read cycle, so a read bench of
120 cycles took 24 minutes at one corner. Most of the time is PSP device evaluation (about 1,200 devices).
The benches now run with method=trap and reltol=2e-3, which took a 60 ns slice from 33.5 s to 18.5 s with
the same read results.

Operating point lost at ss_cold
-------------------------------

The first read at ss_cold stopped before the transient with "timestep too small" on the node cal_done. Before
the logic's first event the bridges drove their undefined level, half of VDD, into the kit buffers, which then
sat at their switching threshold with full gain. The bridges now drive an undefined output as 0 V.

Deck parameters overridden by the fixture
-----------------------------------------

The energy and retain decks set fs, fs_from and sae_gate ahead of the shared fixture, whose own defaults came
later and won, so the first energy run never entered the full-swing read and the first retain run fired sae.
The decks now set their parameters after the fixture.

Floating amplifier gates at ss_cold
-----------------------------------

Once isolated, the amplifier's input gates followed the tail node up by about 0.58 V through the channel, and
at ss_cold the PMOS inputs turned off before the latch resolved. A PMOS capacitor on every gate now holds the
gates low enough. It adds load to every unit, which the dummies copy.

Matrix ordering at ss_cold
--------------------------

The decode bench reached its time-out at ss_cold with the default sparse solver, which ordered the matrix with
about forty times the fill-in of tt. Every bench now runs with KLU, which gave the same results at tt.

Operating point lost at ss_cold, second cause
---------------------------------------------

With the bridges fixed, the read at ss_cold still ended in a failed operating point, with every node at NaN
after gmin and source stepping. At -40 C the open sources of the '1' cells are held only by junction currents
of femtoamperes, and KLU broke down on the nearly singular matrix. A shunt of 1 TOhm from every node to ground
(rshunt) gives those nodes a path. It adds at most 1.3 pA a node, against nanoamperes of leakage at ff_hot.

Reference above V_CS/2
----------------------

The share bench put V_REF 15 to 24 mV above V_CS/2 (ff_hot worst, against 25 mV), with C_L and C_H built as
copies of each other. Two effects add up. The selected wordline lifts every column that holds no
discharging cell by about 16 mV at ff_hot, so a '1' sense node and both reference columns rise together and
half of that lift shows in V_REF - V_CS/2. C_L also takes less charge over 0 V to V_REF than C_H gives over V_CS
to V_REF. A 1.75 um by 1.75 um MIM trim capacitor on C_L now pulls V_REF down.

Mismatch sample lost to the time step
-------------------------------------

In the first whole sign-off run, mismatch sample 4 stopped at 412 ns with "timestep too small" under the
trapezoidal method, while the other 29 samples and every other bench ran through. The same sample with gear
integration ran to the end, so the mismatch deck was given method=gear. Every deck has it now (see
"Reads lost to the time step at the fast corners").

Dummy trim that did not track the units (review finding R9)
-----------------------------------------------------------

Each dummy carried a 2.3 um by 2.3 um MIM trim, about a quarter of its charge, in place of the charge that its
amplifier-input copies did not give: an isolation copy passes its gate only up to VDD - Vtn, so those gates
were precharged to VDD - Vtn alone. That missing charge moves with Vtn and the MIM does not, so the ``units``
bench on the extracted array put V_CS at -7.2% at ss with capacitors at bcs and +5.5% at ff with capacitors at
wcs (``signoff sim benches/crossings.toml units --corner ss_passive_bcs`` and ``ff_passive_wcs``), and the
``share`` bench read vcs_error_pct = 10.7 at ff_passive_wcs against 12, 1.3 points of margin. The cause is
removed: a minimum PMOS on each copy gate precharges it to vpre with the dummy, so the copies give charge over
the whole swing from VDD to V_CS, as the data units' gates take it from 0 V. What remains is a 1.25 um by
1.25 um trim, under a tenth of the dummy's charge. The dummy against a data unit now reads 0.968 to 1.000
over tt, ss_cold, ff_hot and both passives-against-transistors corners (with the amplifier inputs of 1.6 um),
where it read 0.930 to 1.103, and the share bench gives vcs_error_pct = 3.8 at ff_passive_wcs.

Reads lost to the time step at the fast corners
-----------------------------------------------

With the copy gates precharged, the ``share`` bench at ff, 1.32 V, 105 C with capacitors at wcs and the
``read`` bench at ff_hot both stopped at 132 ns, at an sae edge of the start-up search, with "timestep too
small" under the trapezoidal method. With gear integration both ran through (share vcs_error_pct = 4.4), as
the mismatch sample of the first sign-off run had. Every bench now runs with method=gear at reltol=2e-3,
which took the share bench at tt from 4.3 to 5.6 CPU minutes.

Amplifier offset at the fast, hot corners
-----------------------------------------

The crossing runs put the untrimmed offset sigma of rom_sa at 12.8 mV at ff, 1.08 V, 105 C and 14.5 mV at
ff, 1.32 V, 105 C with capacitors at wcs (20 samples each), and a run at ff_hot gave 14.5 mV, against 12 mV
and 10.25 mV at tt. At the fast corners the input pair runs at a larger overdrive, so its current-factor
mismatch counts for more. Over 20 samples at ff_hot, a latch NMOS pair of twice the width gave 13.3 mV, a
latch PMOS pair of twice the width 14.7 mV, a tail of 0.6 um length 11.3 mV but no clean decision at ss_cold
in 13 of 20 samples, and input devices of twice the width 10.7 mV. The inputs are now 1.6 um by 0.25 um, as
are their copies on the stubs and the dummies, which adds about 4 fF to every unit. The offset sigma is 7.2 mV
over 100 samples at tt, 9.4 mV at ff, 1.08 V, 105 C and 10.7 mV at ff, 1.32 V, 105 C with capacitors at wcs,
and the read at ss_cold keeps its access time (3.99 ns).

Model short of the dummies' charge
----------------------------------

The first model bench at tt put V_CS 12 to 14% under the whole core at K = 1 to 5. It measured the dummy's
charge on a ramp up from 0 V, on which the amplifier-input copies follow the node only up to VDD - Vtn. In a
read the copies' gates start precharged at VDD and give their charge from there, about 8 fC a dummy. The
bench now holds the dummy at VDD through a precharge, takes its charge on the ramp down, and corrects the
leak from the holds at VDD and 0 V. The model then agreed within 1.9% at tt.

Pass level from a stiff source
------------------------------

The first pass level came from one switch charging one unit from VDD through a cs window, 0.50 V at
ss_cold. The core clips near 0.43 V there, so the model ran 8.8% over the core at K = 7. In a read, K
switches charge the bus and every unit charges from the bus through its own switch, so the last step runs
with a small drain voltage. The pass level now comes from that arrangement at each K (0.38 V at K = 1 to
0.46 V at K = 7 at ss_cold), and the worst error at ss_cold is 5.3%.

Offset sample lost its time step
--------------------------------

At ff_hot, sample 42 of the offset bench stopped with "timestep too small" on the internal node of the load
buffer, on its falling edge, in the fifth step of the trip-point search. That run of ``make sa-records``
gave no record. The offset deck now caps the time step at 20 ps, and the same sample decides at 6.6 to
7.4 mV.

Supply ammeters and KLU pivoting
--------------------------------

The first energy bench with a 0 V ammeter in each block's supply lost its operating point at tt. Newton, gmin
stepping, source stepping and the transient operating point all failed, and even one ammeter on the
amplifiers did the same. With the operating point found by a transient with the supplies ramped, each time
step took about 24 Newton iterations against 4, and a 30 ns run took 260 s against 19 s. The same deck with the
Sparse solver ran normally, so the cause is KLU's pivot choice at the default relative tolerance of 1e-3.
The energy deck now sets pivrel to 0.9. Its operating point converges as before, a full run takes 54,109
Newton iterations against 53,587 without ammeters (71,407 at a pivrel of 0.5), and every figure that the
bench printed before is unchanged to four digits.

Eval pin above the supply in the waveform plot
----------------------------------------------

doc/read_waveform.png at ss_cold showed eval at about 1.21 V, 0.13 V above the 1.08 V supply, just before it
fell, and 0.08 V below ground just before it rose. The cause is the bench's own driver. A scratch deck at
ss_cold drove the minimum input inverter of the eval pin (0.4/0.8 um) from a kit sg13g2_buf_2 with no other
load. Its output reached 1.229 V and -0.139 V with 50 ps input edges, and 1.193 V and -0.103 V with 300 ps
edges. The inner stage of the buffer swings the gates of its output devices before they switch, and the
gate-drain capacitance carries that step onto the lightly loaded output. pchg's edge plays no part, since
the scratch deck had no pchg. The macro's pins see the same kick from any standard-cell driver, and 1.23 V
is inside the 1.32 V that the devices take, so the bench and the plot are left as they are.

Previous wordline still high with one eval footer
-------------------------------------------------

The first cut of the shared eval footer gave each row only a 0.15 um pull-up on its gate. That device had to
charge the row gate and the shared stack nodes, and at ss_cold the previous cycle's wordline was still at
0.55 V when the decode bench checked the next row (17 errors). A 1.0 um PMOS now lifts the footer node as
eval falls, the row pull-ups are 0.3 um, and the wordline driver is skewed (1.6 um P, 1.2 um N). The
wordline falls in 0.323 ns at ss_cold, and the decode bench reads 0 errors at every corner. The fix costs
about 12 fJ a read in the wordline path.

Weak-tail amplifier lost its time step
--------------------------------------

The low-energy amplifier (four amplifiers on one sae chain, 0.15/0.25 um tails, 0.4/0.2 um latch PMOS,
0.3/0.3 um latch NMOS, minimum clear devices, inner nodes cleared to VSS) stopped the read bench with
"timestep too small". With the default step limit of ``tran 1n`` the read at ff_hot stopped at 872.901 ns,
0.90 ns after sae in cycle 43, and the read at tt stopped at 712.968 ns, 0.97 ns after sae, once the latch
output inverters were shrunk. The read and share benches at ss_cold ran to their end. Each stop is
repeatable to the picosecond.

The accepted steps grew from 28 ps to 168 ps while all four latches regenerated, and the step after the
last accepted point failed down to 1.25e-21 s (Newton failed at the minimum step of 1e-20 s). Scratch copies
of the ff_hot read deck, each changed in one thing, gave the following.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change to the ff_hot read deck
     - Result
   * - none
     - stop at 872.901 ns, "cause unrecorded"
   * - rom_cal's dout inputs held at VDD after cal_done, so no bridge event falls in a decision
     - stop at 872.901 ns on the same time points, "trouble with node pchg"
   * - Newton iteration limit itl4 raised from 10 to 50
     - stop at 872.901 ns
   * - truncation tolerance trtol lowered from 7 to 1
     - the same time points and the same stop, so truncation error did not set these steps
   * - step limit 50 ps
     - runs through; the latch outputs lie within 12 mV of the points that the uncapped run accepted
   * - step limit 100 ps
     - runs to the end, 0 misread words, access 3.53 ns, 13.9 CPU minutes

No circuit cause was found. Through the decision the tail, both inner nodes and both latch outputs are
driven, and the input gates float by design on their 2.5 fF capacitors (at ff_hot they rise from 0 to about
0.6 V). As track falls, the clear devices' gate charge pulls the latch nodes to -30 mV. They are back at 0 V as
the tails turn on, 0.35 ns before the stop. The chain holds the ordering on both edges: the
tails are off (reset above 1.3 V) before track rises and the clear devices turn on. Between reads the tail
node is left with no path to a supply and settles near |Vtp| above the grounded gates, the same every
read. The stop is therefore a failure of the simulator's step control after a long step across a
regenerating latch, neither in the dout bridges nor in Newton's iteration limit. The transient decks in which the
amplifiers decide (read, read_below, mismatch, share, energy, retain and the retain leak case) now cap the
step at 100 ps. The model bench's core deck and the units and decode decks already ran at a 100 to 200 ps
step.

The cap was judged in each figure's own unit at the bench's resolution. Each pair below is one
``signoff sim`` run without the cap and one with it, on the extracted array with schematic periphery.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench and corner
     - No cap (``tran 1n``)
     - 100 ps cap
     - 50 ps cap
   * - read, tt
     - stopped at 712.968 ns
     - 0 misread, access 3.806 ns, margin to the sampling edge 6.69 ns, 22.90 uW, 13.6 CPU minutes
     - not run
   * - read, ss_cold
     - 0 misread, access 4.583 ns, margin 5.913 ns, 17.67 uW, 11.6 CPU minutes
     - 0 misread, access 4.613 ns, margin 5.883 ns, 17.79 uW, 13.1 CPU minutes
     - 0 misread, access 4.609 ns, margin 5.889 ns, 17.83 uW, 15.6 CPU minutes
   * - share, tt
     - V_CS 1.86%, V_REF 5.40 mV, kick 34.1 mV
     - V_CS 1.88%, V_REF 5.47 mV, kick 34.0 mV
     - not run
   * - share, ss_cold
     - V_CS 3.54%, V_REF 7.18 mV, kick 28.1 mV
     - V_CS 3.82%, V_REF 7.12 mV, kick 27.6 mV
     - not run
   * - energy, tt
     - 403.7 fJ, amplifiers 120.8 fJ
     - 407.7 fJ, amplifiers 123.3 fJ
     - not run
   * - energy, ss_cold
     - 313.1 fJ, amplifiers 90.5 fJ
     - 316.0 fJ, amplifiers 92.0 fJ
     - not run
   * - model, tt and ss_cold
     - its core deck already runs at a 0.1 ns step: model_vcs 5.66% and 6.00%
     - the same deck
     - not run

At ss_cold the uncapped read moves the access time by 30 ps against the capped runs, which agree within
4 ps, and V_CS by 0.28 points of a percentage. The energy bench gains 1% with the cap, most of it in the
amplifiers' decision current. The 100 ps cap costs 1.13 times the CPU time of the read, and 50 ps 1.34
times. The margins in the datasheet are read from the capped runs.

Energy bench over its time limit
--------------------------------

With the machine loaded by other runs, ``signoff sim signoff/rom.toml energy --corner tt`` passed its
10-minute limit. The same deck run by hand took 560 s, and a 0.2 us cut of it took the same time with the
old and new netlists, so the design did not slow it. The bench's limit is now 25 minutes.

Drawn amplifier offset from its latch wiring
--------------------------------------------

The first drawing of rom_sa passed DRC and LVS, and its six gate nets agreed within 0.006 fF, yet its
offset without mismatch was -25 to -36 mV against -1.75 mV for the schematic (``offset`` bench of
signoff/rom_sa.toml, tt and ff_hot). The cross-coupled out_sn and out_ref lines sat at two heights, so
out_sn carried 0.38 fF more than out_ref, 0.87 fF more coupling from track, and inner_sn 0.28 fF more
coupling from tail. The weak tail integrates the input current onto those nodes, so the heavier side
decides late and loses. The out lines now cross once between the clears, every latch pin is mirrored,
the tail's wiring is mirrored in metal and VSS shields sit between the input devices and beside the gate
spines, so each pair agrees within 0.03 fF. The offset came to -2.25 to +0.75 mV at tt.

Dummy enables drawn at the decode
---------------------------------

The first drawing of rom_dummy placed the seven enable cells with the K decode at one end of the bank,
so every dummy's switch gate and precharge gate ran back along a bundle of Metal4 tracks. The extraction
gave 59 fF on p_cs, 56 fF on p_pchgb and 28 to 43 fF on each gate_j and pchgb_j, all lines that switch in
every read, and the energy bench at tt read 893 fJ against 378 fJ with the schematic blocks. Each enable
now sits under its own unit, and p_cs and p_pchgb run as single lines along the row beside static lines,
which brought the switched wiring at K = 2 from about 260 fF to 63 fF.

Dummy ports at the unit pitch
-----------------------------

The first drawing of rom_dummy brought each dummy's route out at the 8.4 um pitch of its unit, while the
array's dummy columns sit at a 1 um pitch. The top routing would have needed fan-out wires of 0 to 26 um,
a different load on every dummy. The ports now sit at the array's pitch above units 3 and 4, and each
route is 49.25 um of Metal2 with folds over its own unit and shield lines 0.8 um away, so the eight dbl
nodes extract within 0.27 fF of each other (dbl0 the highest). The data sense-node routes are estimated
at the same length in spice/rom_wires.spice.

Access time over its limit with the drawn amplifiers
----------------------------------------------------

With the three blocks drawn, the read bench gave an access time of 6.87 ns at ss_cold against 6 ns, and
the offset bench's sae to dout 4.12 ns against 2.20 ns on the schematic. Removing the chain lines' wiring
from the extracted netlist cut it to 3.27 ns, and removing the amplifiers' internal wiring to 2.49 ns: the
weak 0.15 um tails integrated onto inner and out nodes that now carry 5 to 7 fF each, and the 0.3 um
pull-downs drove 31 fF of track and 9 fF of reset line. The tails are now 0.45 um and the track and reset
pull-downs 1.0 um, which gave 2.61 ns from sae to dout and 5.54 ns of access at ss_cold.

Dummy switches clipping on a slow p_cs
--------------------------------------

With the dummy bank above the array, p_cs carries about 32 fF of drawn and estimated wire, and its 0.5 um
pull-up no longer brought the joined dummies' switch gates up within the cs window at ss_cold. V_CS
stopped near 0.35 V from K = 4 up, against the 0.43 V that the model takes from its switch fixture, and
the model bench's error reached 21.6%. Trial runs on the extracted netlist showed that the pull-up alone
mattered (1.5 um gave 0.404 V at K = 7, wider enable pass gates nothing), so Xp_cs_p is now 1.5 um.

Planted dummy fault hidden by the drawn bank
--------------------------------------------

The clean-clone CI run of 5cdf26c did not catch tests/faults/dummy_joins_early.patch. The patch gave the
second dummy the first one's enables in spice/rom_dummy.spice, but with rom_dummy drawn every row simulates
the extracted layout, and the schematic is only LVS's reference, which signoff/rom.toml does not check. The
patch now draws the second dummy's decode gate as the first one's in layout/rom_dummy.py, and the fault's
build remakes the layout. One model run at tt on a patched copy gave model_vcs 42.0%, against 4.0% in CI.

Reference pulled down by the '0' sense nodes
--------------------------------------------

In the first drawing of rom_sa, each amplifier's sn line ran on Metal3 across the amplifier 0.3 um from
the full-width vh line, and the h and l source risers ran on up under it. The extracted block had 1.53 fF
from each sense node to vh and 0.26 fF to vl. As a '0' sense node fell by V_CS during eval, it pulled the
joined reference down by about 6 mV, so the all-zero word at address 51 put V_REF 25.6 mV below V_CS/2 at
ss_cold and 25.4 mV below at tt, against the 25 mV row. The share bench read only the reserved words, on
which two nodes fall and their pull happened to cancel the +8 to +12 mV that those words show without it,
so it passed. The share bench now reads every word after the search. A VSS line on Metal3 parts each sn
line from vh over the sn line's own length, so vh keeps the load it had, and the h and l risers stop at
their own lines. Each sense node keeps about 0.19 fF to vh and 0.19 fF to vl where its four source risers
cross them. The worst word is now the all-one word, 14.4 mV above V_CS/2 at tt and 9.6 mV at ss_cold.
The sense nodes' capacitance to vh had moved with vh during the share, and now goes to VSS, so V_CS fell
by 3.6% at tt, to within 1.6% of K/(M+1+K)·VDD.
