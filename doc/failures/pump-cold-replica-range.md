# Replica amplifier and dump follower ran out of range at ss and -40 C

At ss with the supply at 0.665 V and the junction at -40 C (rscale 1.2, cscale 1.1), benches/charge_pump_tb.sp gave a worst departure from 50 uA of 23.4% over the control window, an up-down mismatch of 22.7%, 28 ps of zero-phase charge and a static phase error of 35.8 ps. The worst mismatch seed reached 57%. The down current held 49.7 uA at vctrl = 0.20 V, but the up current fell to 38 uA there and to 23 uA at 0.18 V.

Both circuits that follow vctrl had nmos slvt pairs. At ss and -40 C such a pair needs 0.19 V of gate-source voltage at 0.25 uA a fin, which left its tail device no drain voltage at vctrl = 0.20 V. The replica loop lost vbp, and the dump follower let the dump node lag vctrl.

## Attempt 1: complementary pairs

We added a pmos pair to the replica amplifier and to the follower. A pmos switch gated by ndiode handed the tail from the pmos pair to the nmos pair through a mirror, so the nmos pair worked above vctrl = ndiode and the pmos pair below it. The pmos tails were mirrored from pdiode, and the vbp diode took half the tail at balance as before.

| Figure | ss, -40 C | tt | ss | ff |
|---|---|---|---|---|
| compliance_pct | 0.64 | 0.86 | 2.37 | aborted at seed 9 |
| icp_mismatch_pct | 0.29 | 0.28 | 1.23 | aborted at seed 9 |
| icp_mismatch_seed_pct | 19.6 | 10.5 | 9.1 | aborted at seed 9 |
| spe_ps | 12.7 | 5.7 | 5.8 | aborted at seed 9 |
| pump_zero_charge_ps | 14.1 | 3.7 | 2.6 | aborted at seed 9 |

Seed 9 failed at ff and at ff with slow passives. At ff with slow passives it had no operating point near balance, and the replica loop sat railed with vrep at 0.09 V for vctrl = 0.35 V. The loop could only reach twice the balance current of the vbp diode, and seed 9 needed about 6.5 uA there while its pmos tail, mirrored from the four-fin pdiode, gave 5.7 uA.

## Attempt 2: ratioed pairs on one iref tail

The tail of each amplifier is now 16 uA from iref at the bottom. An nmos switch gated by ndiode hands it to the pmos pair through a 32-fin pmos mirror below vctrl = ndiode. Each pair of the replica amplifier is ratioed 1:3, so the side that drives vbp takes a quarter of the tail with no input difference, and the vbp diode can reach four times its balance current. The follower keeps balanced pairs on its own tail of the same kind. The figures below also carry the larger mirrors of the note "Pump mirrors set a worst mismatch seed of 13 to 29%" and the bench changes of "Zero-phase charge was read before the dump node settled" and "Pump bench lost operating points of single mismatch seeds".

| Figure | ss, -40 C | tt | ss | ff |
|---|---|---|---|---|
| compliance_pct | 0.54 | 0.67 | 1.95 | 0.50 |
| icp_mismatch_pct | 0.03 | 0.20 | 1.37 | 0.06 |
| icp_mismatch_seed_pct | 8.0 | 6.6 | 6.2 | 8.2 |
| spe_ps | 4.8 | 3.3 | 4.3 | 3.2 |
| pump_zero_charge_ps | 4.3 | 0.8 | 1.3 | 1.6 |

One weakness is left. At ff and 125 C the vbp diode has only about 50 mV across it, so it is not saturated, and the loop holds vrep 25 mV above vctrl. Near the top of the window the replica then has less headroom than the pump, and the up current rises. At ff and 125 C with slow passives the window has 3.2% of compliance (51.8 uA up near vdd - 0.2 V) and 1.9% of mismatch, and at ss the mismatch is 1.37% against 1.03% before.

## Attempt 3: lvt sources

Moving the pmos sources, the replica source and the vbp diode from slvt to lvt gives the diode about 70 mV more across it. In the nominal sweep it cut the mismatch at ss from 1.37% to 0.82%, at ff and 125 C from 1.38% to 0.88%, and at ff, 0.665 V and 125 C from 1.32% to 0.78%, with tt and ff unchanged (0.14% and 0.03%). At ss and -40 C one of its DC sweeps lost the operating point at vctrl = 0.17 V, so we kept the slvt sources of attempt 2.
