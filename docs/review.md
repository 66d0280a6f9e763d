# Review table

Each finding of the design review, with what guards it now. "Not built" names the part that
will bring it. Figures are from `signoff sim signoff/taygeta.toml read --corner tt --at vdd=1.8 --at temp=27`.

| finding | guard now |
|---|---|
| R1 SA/SAB precharge to VDD | read: vsa_boost_v (1.74 V at tt; low because BST is not lifted in the slice, pending). Planted fault not built. |
| R2 n-pair on SA, p-pair on BL in a VDD well | cells/sa.spice as built; read: bit_errors 0 at tt. Planted fault not built. |
| R3 VPP regulated against an access-device replica | cells/pump.spice; pump bench prints vpp_settled_v; not yet run at all points (pending vpp_ceiling). |
| R4 CLK gated at the pin in power-down | seq bench (tb/seq_tb.sv, 0 failures); sequencer's share of energy and PD current not counted (pending seq-energy, seq-pd). |
| R5 DOUT gated by pd | cells/sa.spice DOUT = NOR(SAB, pd); pd bench not written yet (pending pd_current). |
| R6 VPSG within 20 mV across a PSG edge | read: vpsg_droop_mv 23 mV at tt (above the 20 mV target; no row yet). |
| R7 Q sized for offset | offset: vos_mv sigma 4.7-5.6 mV over 40 seeds at each of the five corners (limit 8 mV), from `signoff sim` of the offset bench; BST there comes from an ideal step because the slice BST driver does not lift (docs/failures.md). Not yet rerun inside a full `signoff run`. |
| R8 Cs = 25 fF | cells/cell1t1c.spice MIM 3.4 x 3.4 um. |
| R9 SAE only after PSG is low | column.spice saegate; read: t_psg_sae_ns 0.42 ns at tt. |
| R10 RDY follows vpp_ok | seq bench (tb/seq_tb.sv). In the slice vpp_ok drops during operations (pending). |

## Second review of the plan (cases 1 to 5)

The issue asked for these in a reStructuredText file; the project keeps its review here.

1. Boost capacitor out of inversion: held. BST to VDD/2 fixes it in the core block bench
   (c3 +461 mV, c4 -446 mV at tt); read prints boost_inv_c3_mv/boost_inv_c4_mv, but in the slice
   BST is not lifted (c4 +394 mV): still open, listed (review-case-1).
2. Extraction drops bitline wire: held; the core is not drawn. Rule written in
   cells/column.spice; listed (review-case-2).
3. Restore unchecked: held. RES at VDD; read does two reads after each write and takes
   v1_loss_mv and v0_rise_mv after every read (28 mV and 12 mV at tt).
4. PD cuts a running operation: held. Sequencer output pd_int drives every block's pd;
   tb/seq_tb.sv raises PD in each step of an operation (case A).
5. Stale RDY after CLK stops: held. RDY and the vpp_ok synchroniser clear asynchronously while
   vpp_ok is low; tb/seq_tb.sv stops CLK in idle.
