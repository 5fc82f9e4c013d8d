# Pump noise bench stopped at cold points

The pump noise bench (benches/pump_noise_tb.sp through scripts/pump_noise.py) runs .noise with both switches on and again with both released, at the band, pump code and lock point of the model's calibration of channel 10. It ran at tt, ss and ff, but `blocks` stopped in it at three cold points. The points below took their code and lock point from earlier `blocks` runs there, and each ran with the passives of its process corner.

| Point | Code, vctrl | What stopped the bench |
| --- | --- | --- |
| ss, 0.665 V, -40 °C | 10, 0.3087 V | no operating point for the released state |
| tt, -40 °C | 15, 0.3582 V | no operating point for the released state |
| ff, 0.665 V, -40 °C | 17, 0.3445 V | "low-frequency excess falls as f^-0.57, not 1/f" |

## Released state without an operating point

At ss and at tt the operating point and the .noise run with both switches on went through, each after a dynamic gmin stepping. The .noise run with both switches released then failed dynamic gmin, true gmin and source stepping, and its transient start ended in "timestep too small" with every node NaN. The log names icp4, the first node of the deck, and the singular-matrix warnings name internal nodes of the bench's own Nbuftail. A deck that sets the released state from the start failed in the same way.

The cause is in the bias generator's tap decode. The bench selects the mid tap (sel1 low, sel0 high), which turns off both pmos devices of the high-tap NOR pull-up (Nhp1 with its gate on sel1b, Nhp2 with its gate on sel0). The node xbias.hstack between them is then held by leakage alone, and at -40 °C that is too little for the matrix. Whether stepping still finds a solution depends on the rest of the circuit, so one state passed and the other did not. The following was run at the ss point:

- Without Nbuftail the bench still failed.
- A nodeset on the loop nodes of the bias generator and the pump (pbias, force, vref, amp, tail, kick, vbp, vrep, dump, iref, vcasn, vcasp, ibias) did not help, and neither did a nodeset on xbias.hstack alone.
- A nodeset of every node at its solved value ran without any stepping.
- A 1 GOhm resistor from xbias.hstack to ground, and nothing else, let the ss and the tt point run.

## Fix

- The deck places a silent 1 GOhm resistor (noisy=0) from xbias.hstack to ground. The figures at tt, ss and ff are unchanged to the fifth digit, because the node is a static logic node.
- A shunt on every node (`.option rshunt=1e9`, as in the ring's noise deck) also converged at both points, but it moved the pump noise with both switches on at 1 MHz by 7.2% at ff, 0.665 V and -40 °C and by 3.7% at ss, 0.665 V and -40 °C, so it was not kept.
- The deck writes its operating point before each .noise run (op_on.dat and op_off.dat). The script fails, naming the node, when any node voltage lies more than 0.1 V outside the rails. Internal nodes of the devices are checked, and branch currents and the sense output are not. No run below tripped it.

## Flicker floor taken in a notch

The flicker corner and its slope test read the excess of the pump's PSD over its floor. The floor was the least PSD anywhere on the grid. At ff, 0.665 V and -40 °C the cascode gate switches Npgp4, Npgp9 and Nngn4 add a white part of 3.2e-22 A²/Hz that is flat to a few MHz and falls to a fifth of that by 100 MHz. The least PSD was therefore 1.74e-22 A²/Hz at 100 MHz, under the plateau of 3.93e-22 A²/Hz. Measured from that floor, the plateau counted as excess, and the excess between 1 and 10 kHz fell as f^-0.57. Measured from the plateau it falls as f^-1.00, so the spectrum is valid and the test misjudged it.

The floor is now the least PSD up to 10 MHz. At tt, ss and ff the least PSD lies between 2.5 and 5 MHz, so their figures do not move. At ff with 0.665 V the floor is read at 10 MHz, 6% under the plateau, which gives a slope of -0.91 and a flicker corner of 2.70 kHz (2.36 kHz against the plateau). At ss with 0.665 V the same happens on a smaller scale, with a slope of -0.97 against -0.75 from the old floor. The slope limits of -1.3 and -0.7 are unchanged. The tests keep the spectra without flicker, with 1/f² and with f^-0.5 as failures, also with a notch near 100 MHz added, and hold the stored ff spectrum to its corner.

## Results

`pump_noise.measure` ran at every point with `spicerun.header_text` and the process corner's passives. The codes and lock points at the 125 °C vertices and at ff with 0.735 V and -40 °C are those of the nearest corner in the last figures table (ss or ff), because no calibration was run there. Every point ran, each of its four operating points after a dynamic gmin stepping that completed.

| Point | Code, vctrl | Pump on, 1 MHz (pA/√Hz) | Pump off, 1 MHz (pA/√Hz) | Bias on, 1 MHz (pA/√Hz) | Flicker corner (kHz) | Iref (µA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 13, 0.3626 V | 7.20 | 0.00142 | 0.00468 | 14.2 | 10.2 |
| ss | 11, 0.3516 V | 6.00 | 0.00832 | 0.0382 | 13.1 | 8.14 |
| ff | 18, 0.3352 V | 10.8 | 0.00121 | 0.00752 | 10.9 | 13.3 |
| tt, -40 °C | 15, 0.3582 V | 9.30 | 0.00114 | 0.0101 | 11.8 | 10.1 |
| ss, 0.665 V, -40 °C | 10, 0.3087 V | 11.8 | 0.00112 | 0.0207 | 5.26 | 7.88 |
| ss, 0.735 V, -40 °C | 12, 0.3686 V | 6.84 | 0.00112 | 0.00254 | 20.9 | 8.84 |
| ss, 0.665 V, 125 °C | 11, 0.3516 V | 6.00 | 0.00832 | 0.0382 | 13.1 | 8.14 |
| ss, 0.735 V, 125 °C | 11, 0.3516 V | 6.18 | 0.00425 | 0.0184 | 15.9 | 9.17 |
| ff, 0.665 V, -40 °C | 17, 0.3445 V | 19.8 | 0.00117 | 0.0792 | 2.70 | 11.9 |
| ff, 0.735 V, -40 °C | 18, 0.3352 V | 10.8 | 0.00121 | 0.00752 | 10.9 | 13.3 |
| ff, 0.665 V, 125 °C | 18, 0.3352 V | 9.49 | 0.0105 | 0.0235 | 7.25 | 12.3 |
| ff, 0.735 V, 125 °C | 18, 0.3352 V | 9.78 | 0.00638 | 0.0192 | 8.85 | 13.9 |

The ss corner is the vertex at 0.665 V and 125 °C, and the ff corner the vertex at 0.735 V and -40 °C.

At the two cold points with 0.665 V the pump noise with both switches on is about twice that of its corner. The cascode gate switches give 79% (ss) and 82% (ff) of the pump's PSD at 1 MHz there, against 8 to 28% at tt, ss and ff. These switches are minimum devices that only pass gate charge, and at low supply and -40 °C they have little gate drive. The pump itself is not changed here.

`blocks` at ss, 0.665 V and -40 °C (ss passives, two workers) then ran through with no failure. Its calibration chose code 13 and vctrl 0.3702 V, and the pump noise bench gave 12.5 pA/√Hz with both switches on at 1 MHz, a flicker corner of 5.82 kHz and a total jitter of 2.12 ps, of which the pump took 0.52 ps. `blocks` was not run again at tt, -40 °C or at ff, 0.665 V and -40 °C.
