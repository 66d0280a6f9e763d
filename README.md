# taygeta-sense

taygeta-sense is a SKY130 hard macro: one column of embedded 1T1C DRAM, a
128-row folded bitline pair, for the packet buffer of a low-power radio SoC
that powers the buffer down between bursts. Its headline is the sense-node
signal that a boosted charge-transfer preamplifier (BCTP) builds from a small
bitline signal: the sense nodes are precharged to VDD, lifted towards 1.5·VDD
by a MOS boost capacitor, and discharged into the bitlines through saturated
charge-transfer switches for a short pulse, so that a bitline signal of
97 to 180 mV (the whole sign-off run below, every read point) becomes a few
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

Measured: `bash .ci/run` on a clean clone of 44aa867 (empty HOME, CI=true,
8 cores of an Intel Xeon at 2.6 GHz with 48 MiB of L3, `/usr/bin/time -v`,
started 06:01 UTC on 2026-12-25, nothing else running): exit 0 in 54 min
58 s of wall time, 25,880 s user and 116 s sys, about 433 CPU-minutes.
`signoff run signoff/taygeta.toml`: SIGNOFF OPEN, spec 48 of 53 items
passed in 3,258 s, every failure on the pending list, faults 6 of 6 caught;
`signoff/core.toml`: SIGNOFF PASS; pytest 10 passed. Its results table is
the same as the one below, from the run at e0d57bf (44aa867 only drops two
blank lines from a block deck). `make read` on the same clone then exited 0
in 477 s (193.1 mV for the stored 1, 348.4 mV for the stored 0, 5.30 pJ). The
run at e0d57bf an hour
earlier, whose first four minutes shared the machine with other
simulations, took 1 h 7 min 12 s and about 527 CPU-minutes for the same
runs and figures; the cause of the difference was not traced.

What it runs: the read's 23 runs, the offset bench's 200 runs (each with
its 18-cycle warm-up), pdstep's 45 runs, the pump's 10, the wake (5 runs,
14 operations after RDY) and the wake from the power-down DC state (5), the
burst (2 runs, 49 operations after RDY), pd,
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
cost: 1.4 to 2.3 times the wall budget and 1.7 to 2.7 times the CPU
budget on this machine. Still to come: the gate-level sequencer on transistors in the
energy and pd benches (about +25 CPU-minutes est.). How CI is to fit the
budget is for the lead: the lock's counts of runs, or the machine.

<!-- results: begin (generated by scripts/readme_table.py; do not edit) -->
From `signoff run signoff/taygeta.toml` at commit e0d57bf:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong bits on the write/read pattern through the critical cell | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| wrong bits on the write/read pattern at typical alone (1.8 V, 27 C) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SA-node differential for a stored 0, at the SAE edge | at least 120 | 261.15 | mV | ff_hot temp=85 vdd=1.62 | 261.15 | 480.22 | met on the schematic |
| SA-node differential for a stored 1, at the SAE edge | at least 120 | 171.53 | mV | sf_cold temp=85 vdd=1.62 | 171.53 | 238.4 | met on the schematic |
| SA-node differential for a stored 0 (stretch) | at least 200 | 261.15 | mV | ff_hot temp=85 vdd=1.62 | 261.15 | 480.22 | met on the schematic (stretch) |
| SA-node differential for a stored 1 (stretch) | at least 200 | 171.53 | mV | sf_cold temp=85 vdd=1.62 | 171.53 | 238.4 | missed on the schematic (stretch) |
| wordline command to valid data at DOUT | at most 15 | 11.982 | ns | sf_cold temp=-40 vdd=1.62 | 9.649 | 11.982 | met on the schematic |
| VDD less the stored level of a written 1, 1 ns after the wordline falls: the wordline supply writes a full VDD | at most 50 | 47.165 | mV | ff_hot temp=-40 vdd=1.98 | 27.874 | 47.165 | met on the schematic |
| energy per column read, pump included | at most 6 | 5.3041 | pJ | tt | 5.3041 | 5.3041 | met on the schematic |
| latch and Q-pair input-referred offset, untrimmed, short input-ramp bench | at most 8 |  | mV |  |  |  | not measured |
| power-down release to the first correct write-then-read, pump and precharge included, whole schematic slice | at most 2000 | 1545.1 | ns | ss_cold | 1074.8 | 1545.1 | met on the schematic |
| power-down current of the whole slice (largest at ff 85 C) | at most 1 | 0.011029 | uA | ff_hot | 0.00044339 | 0.011029 | met on the schematic |
| highest wordline supply at 1.98 V, every process corner, both temperature ends | at most 5 | 4.462 | V | ss_cold temp=-40 vdd=1.98 | 3.8669 | 4.462 | met on the schematic |
| cell retention from transistor off-state and junction leakage (smallest at ff 85 C) | at least 1 | 0.089761 | ms | ff_hot | 0.089761 | 8.6711 | missed on the schematic (stretch) |
| the column model's SA-node signal against the transistors | at most 15 | 13.738 | % | tt | 13.738 | 13.738 | met on the schematic |
| failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the sequencer after the stock OpenROAD flow, slow and fast corners | at least 0 | 0.1087 | ns | tt | 0.1087 | 0.1087 | met |
| worst hold slack of the sequencer after the stock OpenROAD flow, slow and fast corners | at least 0 | 0.0897 | ns | tt | 0.0897 | 0.0897 | met |
| routing DRC violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| operations of the read pattern not run, or delayed by RDY | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| VDD/2 less BST at the end of c1: BST on its level within c1 | at most 20 | 59.069 | mV | sf_cold temp=85 vdd=1.98 | 36.509 | 59.069 | missed on the schematic |
| boosted SA level less VDD as PSG rises, lowest over the reads | at least 300 | 302.8 | mV | fs_hot temp=85 vdd=1.62 | 302.8 | 466.04 | met on the schematic |
| VBLP off VDD/2 at the start of an operation | at most 20 | 54.748 | mV | sf_cold temp=85 vdd=1.98 | 32.592 | 54.748 | missed on the schematic |
| VPSG off VBLP + V_GS of a replica of Q as PSG rises | at most 50 | 40.027 | mV | ss_cold temp=85 vdd=1.62 | 11.763 | 40.027 | met on the schematic |
| VPSG droop at a PSG edge | at most 20 | 8.294 | mV | fs_hot temp=-40 vdd=1.62 | 5.862 | 8.294 | met on the schematic |
| both SA nodes above BST + the boost capacitor's threshold as PSG rises, both data | at least 0 | -14.666 | mV | fs_hot temp=-40 vdd=1.62 | -14.666 | 506.12 | missed on the schematic |
| both SA nodes above V_PSG - V_T,Q through the PSG pulse, both data | at least 0 | 243.46 | mV | ss_cold temp=-40 vdd=1.62 | 243.46 | 600.59 | met on the schematic |
| the signal-carrying (lower) SA node below BST + the boost capacitor's threshold before the PSG line leaves VPSG, both data | at least 0 | -364.58 | mV | sf_cold temp=85 vdd=1.98 | -364.58 | 119.35 | missed on the schematic |
| VDD less the stored level 1 ns after the wordline falls, after every read of 1 | at most 50 | 38.773 | mV | ff_hot temp=-40 vdd=1.98 | 23.388 | 38.773 | met on the schematic |
| SAE rises only after the PSG line has fallen through VDD/2 | at least 0 | 0.347 | ns | ff_hot temp=-40 vdd=1.98 | 0.347 | 0.801 | met on the schematic |
| VPP less VDD less the access device's threshold at V_SB = VDD, lowest over the pattern | at least 300 | 481.54 | mV | fs_hot temp=85 vdd=1.62 | 481.54 | 923.02 | met on the schematic |
| DOUT through VDD/2 before the sequencer's capture edge, reads of 1, controls through its output buffers: its input path and capture flop's setup (the flow's DOUT budget) | at least 1.5 | 2.979 | ns | sf_cold temp=-40 vdd=1.62 | 2.979 | 5.359 | met on the schematic |
| wrong bits on the write/read pattern with mismatch drawn | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| wrong reads after RDY on the wake from power-down (every read counts) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| VPSG off VBLP + V_GS of a replica of Q at the first PSG edge after the wake (R23) | at most 50 | 17.408 | mV | ff_hot | 0.17947 | 17.408 | met on the schematic |
| V_SA - V_/SA at the SAE edge, the lowest over the nine reads of 1 after the wake from every rail at 0 V (W1 R R W0 R R W1 R and six more reads) | at least 120 | 162.71 | mV | ss_cold | 162.71 | 208.53 | met on the schematic |
| V_/SA - V_SA at the SAE edge, the lower of the two reads of 0 after the wake from every rail at 0 V | at least 120 | 337.12 | mV | ff_hot | 337.12 | 451.86 | met on the schematic |
| PD falling to the first read's DOUT, from the power-down DC state | at most 2000 | 1525.1 | ns | ss_cold vdd=1.62 | 1159.6 | 1525.1 | met on the schematic |
| wrong reads after RDY on the wake from the power-down DC state (every read counts) | at most 0 | 0 |  | tt vdd=1.62 | 0 | 0 | met on the schematic |
| VPSG off VBLP + V_GS of a replica of Q at the first PSG edge after the wake from the power-down DC state | at most 50 | 18.373 | mV | fs_hot vdd=1.62 | 2.4325 | 18.373 | met on the schematic |
| V_SA - V_/SA at the SAE edge, the lowest over the nine reads of 1 after the wake from the power-down DC state | at least 120 | 162.54 | mV | ss_cold vdd=1.62 | 162.54 | 175.71 | met on the schematic |
| V_/SA - V_SA at the SAE edge, the lower of the two reads of 0 after the wake from the power-down DC state | at least 120 | 290 | mV | ff_hot vdd=1.62 | 290 | 456.75 | met on the schematic |
| V_SA - V_/SA at the SAE edge for a stored 1, the lowest over 48 back-to-back reads of it (REQ held high, one operation every 36 ns) | at least 120 | 189.9 | mV | tt | 189.9 | 189.9 | met on the schematic |
| the same burst at fs 1.62 V -40 C | at least 120 | 170.46 | mV | fs_hot temp=-40 vdd=1.62 | 170.46 | 170.46 | met on the schematic |
| CLK stopped in idle until vpp_ok falls, restarted with REQ high: the read waits for vpp_ok, then reads and restores the 1 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PD raised in each step of a read and in idle: the read ends whole, every line ends low, no wordline pulse follows | at most 0 | 0 |  | tt pdstep=0 | 0 | 0 | met on the schematic |
| VDD less the stored 1, 40 ns after power-down entry, PD raised in each step of its read | at most 50 | 42.076 | mV | ff_hot pdstep=8 | 26.65 | 42.076 | met on the schematic |
| wrong bits of the core alone on write 1, read, read, write 0, read, read | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met |
| the core's lower SA node less VDD as PSG rises (R1: SA precharged to VDD and boosted) | at least 300 | 355.63 | mV | fs_hot temp=85 vdd=1.62 | 355.63 | 478.87 | met |
| VDD less the core's stored level 1 ns after WL falls, after each read of 1 (R2: the p-pair restores the bitline) | at most 50 | 38.937 | mV | ff_hot temp=85 vdd=1.98 | 24.722 | 38.937 | met |
| en rising to vgen's self-biased V_GS/R reference within 2 % of its settled value (start-up from all nodes at 0) | at most 1500 | 815.32 | ns | ss_cold temp=85 vdd=1.62 | 393.52 | 815.32 | met on the schematic |
| overshoot of the VBLP n-side replica loop after a 20 mV step of its VDD/2 reference | at most 30 | 0.3124 | % | ff_hot temp=85 vdd=1.62 | 0 | 0.3124 | met on the schematic |
| overshoot of the VBLP p-side replica loop after a 20 mV step of its VDD/2 reference | at most 30 | 24.974 | % | ss_cold temp=-40 vdd=1.62 | 10.973 | 24.974 | met on the schematic |
| overshoot of VPSG's flipped-follower loop after a 4 uA load on VPSG is removed | at most 30 | 5.0324 | % | ff_hot temp=-40 vdd=1.98 | -0 | 5.0324 | met on the schematic |
| the column model's V_/SA - V_SA for a stored 0, lowest over the reads of the 128-row patterns | at least 120 | 382.5 | mV | tt | 382.5 | 382.5 | met on the schematic |
| the column model's V_SA - V_/SA for a stored 1, lowest over the reads of the 128-row patterns | at least 120 | 224.08 | mV | tt | 224.08 | 224.08 | met on the schematic |
<!-- results: end -->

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
