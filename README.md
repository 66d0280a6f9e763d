# taygeta-sense

taygeta-sense is a SKY130 hard macro: one column of embedded 1T1C DRAM, a
128-row folded bitline pair, for the packet buffer of a low-power radio SoC
that powers the buffer down between bursts. Its headline is the sense-node
signal that a boosted charge-transfer preamplifier (BCTP) builds from a small
bitline signal: the sense nodes are precharged to VDD, lifted towards 1.5·VDD
by a MOS boost capacitor, and discharged into the bitlines through saturated
charge-transfer switches for a short pulse, so that a bitline signal of
97 to 179 mV (the whole sign-off run below, every read point) becomes a few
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
   |   Q pair (PSG), Q_r pair (RES), boost caps (BST, 0..VDD/2),|
   |   n-pair on SA/SAB, p-pair on BL/BLB, column write, DOUT   |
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
CPU-minutes (user + sys). **Not met.** Before this change the whole run at
b8bd3b8 took about 64 minutes on 8 cores (the review at 90d68dd: 67 minutes,
about 530 CPU-minutes, on its machine). This session's machine (8 cores of
a 2.0 GHz EPYC with 8 MB of shared L3) is slower: the read's deck at tt at
`tran 20p` took 460 s of CPU alone, where the review's machine took about
215 s a run inside a whole CI run.

The whole run at 9ed2031 (`bash .ci/run` on a clean clone, empty HOME,
CI=true, 8 cores, started 19:08 UTC; the energy bench, the new offset bench
and the step control of this change, but the wake, pdstep and clock-stop
decks still at trtol 1) had not ended when this was written: its read took
804 s of CPU a run on average over 21 runs (505 to 1379 s; 8 runs at once,
and another worker's simulations for its first quarter hour), the energy
bench 665 s, the offset bench 125 s a run over its first 62 runs (65 to
191 s). Eight simulations at once here run two to three times slower each
than one alone (the offset bench: 49 s alone, 125 s in the run), so the 8
cores give about three cores' worth of these decks. Estimate for the whole
run from those figures (CPU-minutes): read 308, offset 417, pdstep 150 (with
`xtrtol=7`, 93292aa), pump 83, wake 50, clock stop 20, pd 17, energy 11,
the block benches about 35, the drawn core's sign-off about 15: about 1,100
CPU-minutes, about 140 minutes on 8 cores, over CI's own 2 hours.

The speed-ups, per run at tt on this machine (`signoff sim signoff/taygeta.toml
BENCH --corner tt`, CPU seconds, under like load): pdstep 647 to 357 (trtol
1) and about 230 (`xtrtol=7`), the clock stop 1010 to 566 (trtol 1) and 340
(`xtrtol=7`), the wake 668 to 356 (`xtrtol=7`), the pump at 1.98 V 85 C about
800 to 375, the offset bench 160 to 72 side by side (the coarse search),
the read about 460 to 340 alone (the 200 ps cap; trtol stays 1, see
`doc/benches.rst`). What is left is the work itself: 200 offset runs with an
18-cycle warm-up each, 23 reads of a 1.2 us pattern, 45 pdstep runs each
with the sequencer's 400 ns settle count.

Still to come, estimated from the runs that exist: the gate-level sequencer
on transistors in the energy and pd benches (about 300 to 600 transistors of
standard cells beside the slice's: about twice those six runs, +25
CPU-minutes); the stock OpenROAD flow on the sequencer (built: 208 to 224 s
wall, 3.5 to 3.8 CPU-minutes on one thread, `doc/benches.rst`); the column
model's bench (`model`: its block decks and one transistor read at tt, built:
14.4 to 15.4 CPU-minutes, 447 to 504 s wall, `doc/benches.rst`). With them the run needs about
1,150 CPU-minutes here: within 30 minutes on 8 cores only with about five
times less simulation, which keeping every row, point and sample allows
only through faster decks than step control gives (`doc/failures.rst`,
section "CI time").

<!-- results: begin (generated by scripts/readme_table.py; do not edit) -->
From `signoff run signoff/taygeta.toml` at commit b8bd3b8:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong bits on the write/read pattern through the critical cell | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| wrong bits on the write/read pattern at typical alone (1.8 V, 27 C) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| SA-node differential for a stored 0, at the SAE edge | at least 120 | 240.51 | mV | ff_hot temp=85 vdd=1.62 | 240.51 | 465.21 | met on the schematic |
| SA-node differential for a stored 1, at the SAE edge | at least 120 | 140.06 | mV | fs_hot temp=85 vdd=1.62 | 140.06 | 295.5 | met on the schematic |
| SA-node differential for a stored 0 (stretch) | at least 200 | 240.51 | mV | ff_hot temp=85 vdd=1.62 | 240.51 | 465.21 | met on the schematic (stretch) |
| SA-node differential for a stored 1 (stretch) | at least 200 | 140.06 | mV | fs_hot temp=85 vdd=1.62 | 140.06 | 295.5 | missed on the schematic (stretch) |
| wordline command to valid data at DOUT | at most 15 | 11.61 | ns | ss_cold temp=-40 vdd=1.62 | 9.5 | 11.61 | met on the schematic |
| VDD less the stored level of a written 1, 1 ns after the wordline falls: the wordline supply writes a full VDD | at most 50 | 46.407 | mV | sf_cold temp=-40 vdd=1.98 | 28.822 | 46.407 | met on the schematic |
| energy per column read, pump included | at most 6 | 5.7503 | pJ | tt | 5.7503 | 5.7503 | met on the schematic |
| latch and Q-pair input-referred offset, untrimmed, short input-ramp bench | at most 8 |  | mV |  |  |  | not measured |
| power-down release to the first correct write-then-read, pump and precharge included, whole schematic slice | at most 2000 | 1511.9 | ns | ss_cold | 1022 | 1511.9 | met on the schematic |
| power-down current of the whole slice (largest at ff 85 C) | at most 1 | 0.010687 | uA | ff_hot | 0.00040803 | 0.010687 | met on the schematic |
| highest wordline supply at 1.98 V, every process corner, both temperature ends | at most 5 | 4.4192 | V | ss_cold temp=-40 vdd=1.98 | 3.8538 | 4.4192 | met on the schematic |
| cell retention from transistor off-state and junction leakage (smallest at ff 85 C) | at least 1 | 0.089761 | ms | ff_hot | 0.089761 | 8.6711 | missed on the schematic (stretch) |
| the column model's SA-node signal against the transistors | at most 15 |  | % |  |  |  | not measured |
| failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the sequencer after the stock OpenROAD flow, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the sequencer after the stock OpenROAD flow, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing DRC violations of the sequencer after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| operations of the read pattern not run, or delayed by RDY | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| VDD/2 less BST at the end of c1: BST on its level within c1 | at most 20 | 53.073 | mV | sf_cold temp=85 vdd=1.98 | 35.003 | 53.073 | missed on the schematic |
| boosted SA level less VDD as PSG rises, lowest over the reads | at least 300 | 293.32 | mV | fs_hot temp=85 vdd=1.62 | 293.32 | 467.3 | missed on the schematic |
| VBLP off VDD/2 at the start of an operation | at most 20 | 48.691 | mV | sf_cold temp=85 vdd=1.98 | 31.04 | 48.691 | missed on the schematic |
| VPSG off VBLP + V_GS of a replica of Q as PSG rises | at most 50 | 139.88 | mV | sf_cold temp=85 vdd=1.98 | 41.142 | 139.88 | missed on the schematic |
| VPSG droop at a PSG edge | at most 20 | 8.491 | mV | ff_hot temp=-40 vdd=1.98 | 6.021 | 8.491 | met on the schematic |
| both SA nodes above BST + the boost capacitor's threshold as PSG rises, both data | at least 0 | -12.453 | mV | fs_hot temp=-40 vdd=1.62 | -12.453 | 505.4 | missed on the schematic |
| both SA nodes above V_PSG - V_T,Q through the PSG pulse, both data | at least 0 | -5.6744 | mV | ss_cold temp=85 vdd=1.98 | -5.6744 | 432.53 | missed on the schematic |
| the signal-carrying (lower) SA node below BST + the boost capacitor's threshold before the PSG line leaves VPSG, both data | at least 0 | -164.16 | mV | ff_hot temp=85 vdd=1.98 | -164.16 | 137.85 | missed on the schematic |
| VDD less the stored level 1 ns after the wordline falls, after every read of 1 | at most 50 | 39.587 | mV | ff_hot temp=-40 vdd=1.98 | 25.322 | 39.587 | met on the schematic |
| SAE rises only after the PSG line has fallen through VDD/2 | at least 0 | 0.3473 | ns | ff_hot temp=-40 vdd=1.98 | 0.3473 | 0.8 | met on the schematic |
| VPP less VDD less the access device's threshold at V_SB = VDD, lowest over the pattern | at least 300 | 480.42 | mV | fs_hot temp=85 vdd=1.62 | 480.42 | 895.29 | met on the schematic |
| wrong bits on the write/read pattern with mismatch drawn | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| wrong reads after RDY on the wake from power-down (every read counts) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| VPSG off VBLP + V_GS of a replica of Q at the first PSG edge after the wake (R23) | at most 50 | 28.701 | mV | ss_cold | 5.437 | 28.701 | met on the schematic |
| CLK stopped in idle until vpp_ok falls, restarted with REQ high: the read waits for vpp_ok, then reads and restores the 1 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PD raised in each step of a read and in idle: the read ends whole, every line ends low, no wordline pulse follows | at most 0 | 0 |  | tt pdstep=0 | 0 | 0 | met on the schematic |
| VDD less the stored 1, 40 ns after power-down entry, PD raised in each step of its read | at most 50 | 41.948 | mV | ff_hot pdstep=8 | 25.169 | 41.948 | met on the schematic |
| wrong bits of the core alone on write 1, read, read, write 0, read, read | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met |
| the core's lower SA node less VDD as PSG rises (R1: SA precharged to VDD and boosted) | at least 300 | 355.63 | mV | fs_hot temp=85 vdd=1.62 | 355.63 | 478.87 | met |
| VDD less the core's stored level 1 ns after WL falls, after each read of 1 (R2: the p-pair restores the bitline) | at most 50 | 38.937 | mV | ff_hot temp=85 vdd=1.98 | 24.722 | 38.937 | met |
| en rising to vgen's self-biased V_GS/R reference within 2 % of its settled value (start-up from all nodes at 0) | at most 1500 | 878.41 | ns | ss_cold temp=85 vdd=1.62 | 410.93 | 878.41 | met on the schematic |
| overshoot of the VBLP n-side replica loop after a 20 mV step of its VDD/2 reference | at most 30 | 0.31467 | % | ff_hot temp=85 vdd=1.62 | 0 | 0.31467 | met on the schematic |
| overshoot of the VBLP p-side replica loop after a 20 mV step of its VDD/2 reference | at most 30 | 25.027 | % | ss_cold temp=-40 vdd=1.62 | 10.753 | 25.027 | met on the schematic |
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
| `make wake` | power-down release to the first correct write-then-read |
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
