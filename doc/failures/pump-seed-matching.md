# Pump mirrors set a worst mismatch seed of 13 to 29%

The worst of the 16 mismatch seeds of benches/charge_pump_tb.sp reached 17.4% of up-down mismatch at tt, 13.8% at ss and 29.3% at ff, and 57% at ss and -40 C.

The replica can't see four sets of devices: the main sources, the replica sources, the main sinks and the replica sinks. Each set had 100 fins at 0.5 uA a fin. A sweep of one fin at ss and -40 C gave gm/I = 34/V at that density, which is moderate inversion (46/V at 0.06 uA a fin). A 15 mV/sqrt(100) threshold offset then spreads a set's current by 5.1%, and the four sets together by about 10%, so the worst of 16 seeds lands near 20%.

For a fixed current, fewer fins at a higher density raise the offset faster than they lower gm/I.

| Fins for 50 uA | nmos rvt, 1 sigma | pmos slvt, 1 sigma |
|---|---|---|
| 25 | 6.0% | 4.7% |
| 100 | 5.1% | 4.4% |
| 400 | 3.3% | 3.0% |

We quadrupled the fins of every source and sink, of the replica, of the reference diode and of the vbp diode, so they all run at 0.125 uA a fin. The cascodes stay at 0.5 uA a fin, so that their bias still gives 100 mV of drain voltage. The larger vbp node left the replica loop without overshoot at ff and -40 C, where vrep settled 1.5 ns after a 30 mV step of vctrl.

| Corner | Worst seed before | Worst seed after | spe_ps before | spe_ps after |
|---|---|---|---|---|
| tt | 17.4% | 6.6% | 9.4 | 3.3 |
| ss | 13.8% | 6.2% | 10.1 | 4.3 |
| ff | 29.3% | 8.2% | 9.7 | 3.2 |
| ss, -40 C | 57% | 8.0% | 35.8 | 4.8 |

The after figures include the amplifier of the note "Replica amplifier and dump follower ran out of range at ss and -40 C", which alone brought the worst seed to 10.5% at tt and 9.1% at ss. The iref node now sits about 40 mV lower, so the bias generator's mirror gives 1.1% more iref at tt (10.17 uA against 10.06 uA in benches/bias_gen_tb.sp).
