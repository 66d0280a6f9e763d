# taygeta-sense

taygeta-sense is a SKY130 hard macro: one column of embedded 1T1C DRAM, a
128-row folded bitline pair, for the packet buffer of a low-power radio SoC
that powers the buffer down between bursts. Its headline is the sense-node
signal that a boosted charge-transfer preamplifier (BCTP) builds from a small
bitline signal: the sense nodes are precharged to VDD, lifted towards 1.5·VDD
by a MOS boost capacitor, and discharged into the bitlines through saturated
charge-transfer switches for a short pulse, so that a bitline signal of
96 to 180 mV (the whole sign-off run below, every read point) becomes a few
hundred millivolts on the small sense nodes before a split n/p latch resolves
it. A wordline charge pump, level-shifting drivers,
a half-VDD generator and a SystemVerilog access sequencer complete the slice.

## Block diagram

```
            CLK PD REQ WE DIN                    RDY DOUT_Q
              |  |  |  |  |                        ^   ^
        +-----v--v--v--v--v------------------------+---+-----+
        | seq (rtl/seq.sv, d_cosim in the benches)           |
        |  clock gate, wake order, c0..c7, pd_int, RDY       |
        +--+-----+------+------+-----------+---------+-------+
           |     |      |      |           |         ^ vpp_ok, dout
     pump_en  gen_en  PRE WL        PSG   BST RES SAE SAP WE
           |     |      |      |     |     |   |   |
      +----v--+ +v----+ +v-----v-+ +-v---+ +v---v---v-+
      | pump  | | vgen| | wldrv  | |wldrv| | bstdrv on|
      | VPP   | |VBLP | | on VPP | |on   | | VBLP;    |
      | ~3.6-4| |VPSG | |        | |VPSG | | VDD drvs |
      +---+---+ +-+-+-+ +---+----+ +--+--+ +----+-----+
          |VPP    | |VPSG     |WL,PRE,RES |PSG     |BST,SAE,SAP
          v       v v         v           v        v
   +------------------------------------------------------------+
   | core: cell1t1c (critical row) + bctp + sa                  |
   |   BL/BLB precharge to VBLP, SA/SAB precharge to VDD,       |
   |   SA/SAB equalise, Q pair (PSG), Q_r pair (RES),           |
   |   boost caps (BST, 0..VDD/2), n-pair on SA/SAB,            |
   |   p-pair on BL/BLB, column write, DOUT                     |
   +------------------------------------------------------------+
   | column: 127 lumped rows on BL/BLB, estimated wire loads    |
   +------------------------------------------------------------+
```

## Results

The table is signoff's own, from the last whole sign-off run (`make test`
then `make readme`; the run is named in the table's first line). Where its
figures come from: every slice bench simulates the sense core extracted from
its layout (`layout/core.tcl`, `signoff/core.toml`) with the periphery
(pump, generator, drivers, the lumped rows) on its schematic; signoff prints
"on the schematic" for every row of a configuration of kind models, the
extracted core included. The `blk_*` rows run their one block on its
schematic. A row in `signoff/pending` is not met yet; that file gives its
worst figure and where. How each bench runs, and its step control:
`doc/benches.rst`. The macro's datasheet (pins, operating conditions,
operation, where each figure comes from): `doc/datasheet.rst`.

### CI time

Budget: `bash .ci/run` on a clean clone within 30 minutes on 8 cores and 200
CPU-minutes (user + sys). **Not met.**

Measured: `bash .ci/run` on a clean clone of 33fd511 (empty HOME, CI=true,
8 cores of an Intel Xeon at 2.6 GHz with 48 MiB of L3, `/usr/bin/time -v`,
started 16:11 UTC on 2026-12-25 with nothing else running): exit 0 in
1 h 14 min 59 s of wall time, 35,363 s user and 144 s sys, about 592
CPU-minutes. `signoff run signoff/taygeta.toml`: SIGNOFF OPEN, spec 51 of
56 items passed in 4,465 s, every failure on the pending list, faults 6 of 6
caught; `signoff/core.toml`: SIGNOFF PASS; pytest 10 passed. The results
table below is that run's. `make read` on the same clone then exited 0
in 408 s (177.4 mV for the stored 1, 316.6 mV for the stored 0, 5.41 pJ).
The same circuits and benches gave the same table in two other runs that
day: 1 h 11 min 45 s and about 568 CPU-minutes at 60a3943, 1 h 30 min 15 s
and about 706 CPU-minutes at 46f67fa; the spread was not traced. The run at
44aa867, before the rows bench, took 54 min 58 s and about 433
CPU-minutes; the rows bench's 20 runs, each from the power-down DC state,
account for about 80 CPU-minutes of the 130 more at 031744e (est.: about 4
minutes a run outside CI).

What it runs: the read's 23 runs, the offset bench's 200 runs (each with
its 18-cycle warm-up), pdstep's 45 runs, the pump's 10, the wake (5 runs,
14 operations after RDY) and the wake from the power-down DC state (5), the
burst (2 runs, 49 operations after RDY), the rows bench (20 runs, 8
operations after the wake from the power-down DC state), pd,
clock-stop and retention benches, the energy, the model (its block decks
and one transistor read), the flow, the block benches the rows use, the
faults and the drawn core's sign-off. Since 81d8a00 the slice decks carry
the sequencer's output buffers and input gates on the kit's transistors
(15 cells): the read at ss_cold 1.62 V -40 C alone took 235 s against
193 s without them, with about the same number of time points (48,304
against 49,956): the cells' device evaluation. What was tried for speed, each compared with the finer run
(`doc/failures.rst`, section "CI time"): the step cap from 20 to 200 ps
(kept); spice's own trtol in the wake, pdstep and clock-stop decks (kept;
in the read it moved the window's margins by tens of mV, not kept); the
pump bench at 0.2 ns (kept); the offset bench's coarse search (kept); on
the read's deck, the Sparse solver, `itl4`, `bypass`, trap and `xtrtol=2`
(none kept). What is left is the lock's count of runs times their per-run
cost: 2.5 times the wall budget and 3.0 times the CPU budget on this
machine in the run above. Still to come: the gate-level sequencer on transistors in the
energy and pd benches (about +25 CPU-minutes est.). How CI is to fit the
budget is for the lead: the lock's counts of runs, or the machine.

<!-- results: begin (generated by scripts/readme_table.py; do not edit) -->
From `signoff run signoff/taygeta.toml` at commit 33fd511:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong bits on the write/read pattern through the critical cell | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| wrong bits on the write/read pattern at typical alone (1.8 V, 27 C) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SA-node differential for a stored 0, at the SAE edge | at least 120 | 230.79 | mV | ff_hot temp=85 vdd=1.62 | 230.79 | 434.97 | met on the schematic |
| SA-node differential for a stored 1, at the SAE edge | at least 120 | 147.65 | mV | ff_hot temp=85 vdd=1.62 | 147.65 | 198.53 | met on the schematic |
| SA-node differential for a stored 0 (stretch) | at least 200 | 230.79 | mV | ff_hot temp=85 vdd=1.62 | 230.79 | 434.97 | met on the schematic (stretch) |
| SA-node differential for a stored 1 (stretch) | at least 200 | 147.65 | mV | ff_hot temp=85 vdd=1.62 | 147.65 | 198.53 | missed on the schematic (stretch) |
| wordline command to valid data at DOUT | at most 15 | 11.982 | ns | sf_cold temp=-40 vdd=1.62 | 9.656 | 11.982 | met on the schematic |
| VDD less the stored level of a written 1, 1 ns after the wordline falls: the wordline supply writes a full VDD | at most 50 | 47.593 | mV | ff_hot temp=-40 vdd=1.98 | 28.171 | 47.593 | met on the schematic |
| energy per column read, pump included | at most 6 | 5.4093 | pJ | tt | 5.4093 | 5.4093 | met on the schematic |
| latch and Q-pair input-referred offset, untrimmed, short input-ramp bench | at most 8 |  | mV |  |  |  | not measured |
| power-down release to the first correct write-then-read, pump and precharge included, whole schematic slice | at most 2000 | 1545.1 | ns | ss_cold | 1074.9 | 1545.1 | met on the schematic |
| power-down current of the whole slice (largest at ff 85 C) | at most 1 | 0.011026 | uA | ff_hot | 0.00044352 | 0.011026 | met on the schematic |
| highest wordline supply at 1.98 V, every process corner, both temperature ends | at most 5 | 4.462 | V | ss_cold temp=-40 vdd=1.98 | 3.8669 | 4.462 | met on the schematic |
| cell retention from transistor off-state and junction leakage (smallest at ff 85 C) | at least 1 | 0.089761 | ms | ff_hot | 0.089761 | 8.6711 | missed on the schematic (stretch) |
| the column model's SA-node signal against the transistors | at most 15 | 13.064 | % | tt | 13.064 | 13.064 | met on the schematic |
| failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the sequencer after the stock OpenROAD flow, slow and fast corners | at least 0 | 0.1087 | ns | tt | 0.1087 | 0.1087 | met |
| worst hold slack of the sequencer after the stock OpenROAD flow, slow and fast corners | at least 0 | 0.0897 | ns | tt | 0.0897 | 0.0897 | met |
| routing DRC violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| operations of the read pattern not run, or delayed by RDY | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| VDD/2 less BST at the end of c1: BST on its level within c1 | at most 20 | 62.86 | mV | sf_cold temp=85 vdd=1.98 | 35.932 | 62.86 | missed on the schematic |
| boosted SA level less VDD as PSG rises, lowest over the reads | at least 300 | 319.33 | mV | fs_hot temp=85 vdd=1.62 | 319.33 | 464.81 | met on the schematic |
| VBLP off VDD/2 at the start of an operation | at most 20 | 58.374 | mV | sf_cold temp=85 vdd=1.98 | 34.555 | 58.374 | missed on the schematic |
| VPSG off VBLP + V_GS of a replica of Q as PSG rises | at most 50 | 39.928 | mV | ss_cold temp=85 vdd=1.62 | 12.954 | 39.928 | met on the schematic |
| VPSG droop at a PSG edge | at most 20 | 8.297 | mV | fs_hot temp=-40 vdd=1.62 | 5.889 | 8.297 | met on the schematic |
| both SA nodes above BST + the boost capacitor's threshold as PSG rises, both data | at least 0 | -11.208 | mV | fs_hot temp=-40 vdd=1.62 | -11.208 | 515.55 | missed on the schematic |
| both SA nodes above V_PSG - V_T,Q through the PSG pulse, both data | at least 0 | 292.87 | mV | ss_cold temp=85 vdd=1.62 | 292.87 | 643.89 | met on the schematic |
| the signal-carrying (lower) SA node below BST + the boost capacitor's threshold before the PSG line leaves VPSG, both data | at least 0 | -383.03 | mV | sf_cold temp=85 vdd=1.98 | -383.03 | 110.75 | missed on the schematic |
| VDD less the stored level 1 ns after the wordline falls, after every read of 1 | at most 50 | 39.258 | mV | ff_hot temp=-40 vdd=1.98 | 23.623 | 39.258 | met on the schematic |
| SAE rises only after the PSG line has fallen through VDD/2 | at least 0 | 0.347 | ns | ff_hot temp=-40 vdd=1.98 | 0.347 | 0.802 | met on the schematic |
| VPP less VDD less the access device's threshold at V_SB = VDD, lowest over the pattern | at least 300 | 480.51 | mV | fs_hot temp=85 vdd=1.62 | 480.51 | 910.89 | met on the schematic |
| DOUT through VDD/2 before the sequencer's capture edge, reads of 1, controls through its output buffers: its input path and capture flop's setup (the flow's DOUT budget) | at least 1.5 | 2.981 | ns | sf_cold temp=-40 vdd=1.62 | 2.981 | 5.352 | met on the schematic |
| wrong bits on the write/read pattern with mismatch drawn | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| wrong reads after RDY on the wake from power-down (every read counts) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| VPSG off VBLP + V_GS of a replica of Q at the first PSG edge after the wake (R23) | at most 50 | 17.788 | mV | ff_hot | 0.55238 | 17.788 | met on the schematic |
| V_SA - V_/SA at the SAE edge, the lowest over the nine reads of 1 after the wake from every rail at 0 V (W1 R R W0 R R W1 R and six more reads) | at least 120 | 152.95 | mV | ss_cold | 152.95 | 176.19 | met on the schematic |
| V_/SA - V_SA at the SAE edge, the lower of the two reads of 0 after the wake from every rail at 0 V | at least 120 | 294.83 | mV | ff_hot | 294.83 | 412.97 | met on the schematic |
| PD falling to the first read's DOUT, from the power-down DC state | at most 2000 | 1525.1 | ns | ss_cold vdd=1.62 | 1159.7 | 1525.1 | met on the schematic |
| wrong reads after RDY on the wake from the power-down DC state (every read counts) | at most 0 | 0 |  | tt vdd=1.62 | 0 | 0 | met on the schematic |
| VPSG off VBLP + V_GS of a replica of Q at the first PSG edge after the wake from the power-down DC state | at most 50 | 18.064 | mV | fs_hot vdd=1.62 | 2.7101 | 18.064 | met on the schematic |
| V_SA - V_/SA at the SAE edge, the lowest over the nine reads of 1 after the wake from the power-down DC state | at least 120 | 144.14 | mV | ff_hot vdd=1.62 | 144.14 | 161.22 | met on the schematic |
| V_/SA - V_SA at the SAE edge, the lower of the two reads of 0 after the wake from the power-down DC state | at least 120 | 245.3 | mV | ff_hot vdd=1.62 | 245.3 | 417.69 | met on the schematic |
| V_SA - V_/SA at the SAE edge for a stored 1, the lowest over 48 back-to-back reads of it (REQ held high, one operation every 36 ns) | at least 120 | 172.89 | mV | tt | 172.89 | 172.89 | met on the schematic |
| the same burst at fs 1.62 V -40 C | at least 120 | 159.05 | mV | fs_hot temp=-40 vdd=1.62 | 159.05 | 159.05 | met on the schematic |
| V_SA - V_/SA at the SAE edge for row A's stored 1 read right after a read of row B's 0 on the same bitline, the lower of two such reads | at least 120 | 152.29 | mV | fs_hot temp=85 vdd=1.62 | 152.29 | 194.84 | met on the schematic |
| V_/SA - V_SA at the SAE edge for row B's stored 0, the lower of its two reads (after its write and after a read of row A's 1) | at least 120 | 216.18 | mV | ff_hot temp=85 vdd=1.62 | 216.18 | 409.28 | met on the schematic |
| wrong bits, reads with no signal and operations not run on the two-row pattern | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| CLK stopped in idle until vpp_ok falls, restarted with REQ high: the read waits for vpp_ok, then reads and restores the 1 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PD raised in each step of a read and in idle: the read ends whole, every line ends low, no wordline pulse follows | at most 0 | 0 |  | tt pdstep=0 | 0 | 0 | met on the schematic |
| VDD less the stored 1, 40 ns after power-down entry, PD raised in each step of its read | at most 50 | 42.345 | mV | ff_hot pdstep=8 | 27.027 | 42.345 | met on the schematic |
| wrong bits of the core alone on write 1, read, read, write 0, read, read | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met |
| the core's lower SA node less VDD as PSG rises (R1: SA precharged to VDD and boosted) | at least 300 | 357.72 | mV | fs_hot temp=85 vdd=1.62 | 357.72 | 481.76 | met |
| VDD less the core's stored level 1 ns after WL falls, after each read of 1 (R2: the p-pair restores the bitline) | at most 50 | 38.944 | mV | ff_hot temp=85 vdd=1.98 | 24.726 | 38.944 | met |
| en rising to vgen's self-biased V_GS/R reference within 2 % of its settled value (start-up from all nodes at 0) | at most 1500 | 815.32 | ns | ss_cold temp=85 vdd=1.62 | 393.52 | 815.32 | met on the schematic |
| overshoot of the VBLP n-side replica loop after a 20 mV step of its VDD/2 reference | at most 30 | 0.3124 | % | ff_hot temp=85 vdd=1.62 | 0 | 0.3124 | met on the schematic |
| overshoot of the VBLP p-side replica loop after a 20 mV step of its VDD/2 reference | at most 30 | 24.974 | % | ss_cold temp=-40 vdd=1.62 | 10.973 | 24.974 | met on the schematic |
| overshoot of VPSG's flipped-follower loop after a 4 uA load on VPSG is removed | at most 30 | 5.0324 | % | ff_hot temp=-40 vdd=1.98 | -0 | 5.0324 | met on the schematic |
| the column model's V_/SA - V_SA for a stored 0, lowest over the reads of the 128-row patterns | at least 120 | 345.26 | mV | tt | 345.26 | 345.26 | met on the schematic |
| the column model's V_SA - V_/SA for a stored 1, lowest over the reads of the 128-row patterns | at least 120 | 208.06 | mV | tt | 208.06 | 208.06 | met on the schematic |
<!-- results: end -->

The row `energy per column read` counts the slice without the sequencer:
with the sequencer on main the read energy misses 6 pJ (about 14 pJ a read
for the sequencer, by the kit's tt liberty, on top of the slice's 5.41 pJ;
`signoff/pending`, `seq-energy`).

## Set-up

Two commands, on a machine with the tools below:

    make read          # the main job: write and read a 1 and a 0 at tt, print the figures
    bash .ci/run       # installs what the tests need (g++, python3-venv, pytest and numpy in build/venv) and runs make test

## Make targets

| target | what it does |
|---|---|
| `make read CORNER=tt` | the slice with its sequencer writes and reads a 1 and a 0 through the critical cell at the corner's own supply and temperature (`read`), then runs the same pattern for its energy (`energy`); prints the bitline signal, the SA-node signal, the BCTP's gain of each datum, the access time and the energy from the two runs' logs, and exits 0 when the read works (its figures and no bit error); rows that signoff finds missed at that point are printed |
| `make corners` | the read at every process corner, at 1.62 and 1.98 V and at -40 and 85 C, with its figures at each point |
| `make mismatch SEED=1` | the same with mismatch drawn from seed SEED (two samples, the least that signoff draws) |
| `make wake`, `make wakedc` | power-down release, from every rail at 0 V or from the power-down DC state, then W1 R R W0 R R W1 R and six more reads (`benches/wake.inc`) |
| `make burst`, `make burst-points` | a written 1 read back-to-back 48 times with REQ held high (`benches/burst.sp`): at `CORNER`, or at the six 1.62 V points of fs, sf and ff with its figures at each |
| `make rows` | reads that alternate between two rows of BL, from the power-down DC state (`benches/rows.sp`: W1 A, W0 B, R B, R A, R B, R A, W1 A, R A with REQ held high), at `CORNER` at 1.62 and 1.98 V and at -40 and 85 C |
| `make energy`, `make pd`, `make pdstep`, `make pump`, `make offset`, `make retention` | one bench at `CORNER` (the benches: `doc/benches.rst`) |
| `make test` | the README's test command: `signoff run signoff/taygeta.toml` (the slice, on the extracted core), `signoff run signoff/core.toml` (the drawn core), then pytest on the project's scripts |
| `make readme` | puts signoff's table of the last `signoff run` above, headed by the command and the commit |
| `make core-rows` | the sense core alone on ideal drives and rails (`benches/blocks/core.sp`) at the four supply and temperature points of every corner; fails when one of its rows misses |
| `make core-typ` | the same on the core's schematic at tt, 1.8 V, 27 C (the planted circuit faults aim at it) |
| `make seq-lib`, `make seq-test` | the sequencer's Verilator library for d_cosim, and its self-checking bench under Icarus (`make seq-bench` prints its failures without judging them, for sign-off) |
| `make column-layout` | draws the sense core (`layout/core.tcl`, Magic with the kit's generators), signs it off (`signoff run signoff/core.toml`: DRC, LVS, capacitance extraction and its row on the extracted core), then runs `make read` at tt on the extracted core |
| `make layout-png` | the picture `doc/core_layout.png` from the GDS (KLayout in batch) |
| `make tau-window` | not built yet: it fails with a message |

## Required tools

ngspice 45 with XSPICE d_cosim, Verilator (with g++), Icarus Verilog, the
SKY130A kit under `$PDK_ROOT`, Python 3.11 or newer (pytest for the tests), and
`signoff`, the sign-off command installed on the machine. `signoff run signoff/taygeta.toml` judges the design against the
locked limits; its last line alone decides: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which names each unmet row with its figure and each part
not built yet.
