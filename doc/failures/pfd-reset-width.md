# PFD: reset pulse spread over the corners

The first PFD timed its reset with a chain of minimum rvt gates (nand, inverter, nor, inverter) followed by the flops' clear devices. In benches/pfd_tb.sp, run through scripts/bench_pump.py, pfd_reset_ps was 47.8 ps at tt, 65.6 ps at ss and 36.0 ps at ff, and 87 ps at ss with cwire at 0.30e-15, against the plan's 40 to 60 ps. Two things were wrong with it:

- Gate delay spreads by more than 60/40 between the corners. An eight-stage chain of one-fin inverters has a stage delay 1.75 times longer at ss than at ff in slvt, 1.83 in lvt, 1.96 in rvt and 2.1 in sram. None of the kit's devices gets faster when hot.
- The minimum gates were loaded mostly by wire, so doubling cwire added a third to the pulse at ss.

We made three attempts. The first two were compared in a reduced deck, which drives the PFD as pfd_tb does and loads up, upb, dn and dnb with one 16-fin switch gate each in place of the pump. It read 1.6 to 4.1 ps below pfd_tb for the first PFD and 0.5 to 1.7 ps below for the kept one.

## Attempt 1: faster and larger gates

Every gate of the reset path was made slvt at twice the size, and four more inverters were added to bring the pulse back up. The reduced deck gave 40.2 ps at tt, 52.8 ps at ss and 32.4 ps at ff, and 66.6 ps and 39.0 ps at ss and ff with doubled wire loads. The spread is still 1.6 times at 0.15 fF and 2.1 times over both wire loads, so no length of chain fits both ends. Not kept.

## Attempt 2: ideal resistor into gate capacitance

A switch connected a node loaded by a 16-fin MOS gate to a 10k resistor, scaled by rscale, and an inverter sensed it. The resistor spreads from 0.8 to 1.2, and the gate capacitance does not follow cscale. The reduced deck gave 51.9 ps at tt, 63.9 ps at ss, 44.1 ps at ff and 76.2 ps at ss with doubled wire loads. Because 1.2/0.8 is already 60/40, any gates in series with such a delay push the spread past the limit. Not kept.

## Attempt 3: resistor against a keeper (replaced)

The lag node is charged through Rdly (3.65k times rscale) while a weak keeper (Nnkeep, 3 fins at 44 nm) holds it low until the sensing inverter flips. The keeper follows the device corner. At ff and cold it takes a larger share of the resistor's current and stretches the delay, and at ss and hot it gives way, which offsets the gates around it. The nand, the sensing inverter and a nand that takes in rst drive the clear devices, which were widened so that Nnroc and Nndoc pull ro and do down against the set devices before y is reset. The trip is sensitive to the keeper's share. In the reduced deck a one-fin, 20 nm keeper against 10k never let the reset through at ff, a 5-fin switch in place of an 8-fin one, with a little less capacitance on the lag node, raised the ff overlap from 53 ps to 71 ps, and 6% less Rdly shortened it by 3.4 ps at ff.

The first version of this cell used a 6-fin nand stack. It met the range (46.1 ps at tt, 49.0 at ss, 49.6 at ff, 56.2 and 55.5 ps at ss and ff with doubled wire loads), but pfd_charge_gain at tt rose from 1.045 to 1.146 and pfd_dead_zone_ps from 0.37 to 2.1 ps. When up led by 10 ps, dn fell 2 ps early. Swapping the nand's inputs moved the error to the cycles where dn led, so the stack order was the cause. The nand now has two one-fin stacks in opposite order.

With that nand and a lag stage of two-thirds the present size (5.2k, 2-fin keeper), the bench gave 44.8 ps at tt, 49.2 at ss and 44.0 at ff, but 59.4 ps at ss with doubled wire loads. The smaller nand had raised the wire load's share at ss from 7.2 ps to 10.2 ps. Every device of the lag stage was then made 1.5 times wider with Rdly scaled to match, so the lag node carries less of its capacitance in wire, and Rdly was raised by 5% to center the range.

bench_pump through scripts/measure.py (bench blocks, bench_pump only) gave these figures for this cell.

| Corner | cwire (fF) | pfd_reset_ps | pfd_up_delay_ps | pfd_dn_delay_ps | pfd_charge_gain | pfd_charge_offset_ps |
|---|---|---|---|---|---|---|
| tt | 0.15 | 44.3 | 35.1 | 34.3 | 1.047 | 2.03 |
| ss | 0.15 | 48.0 | 47.6 | 45.9 | 1.083 | 1.75 |
| ff | 0.15 | 44.9 | 27.1 | 26.7 | 1.032 | 1.37 |
| ss | 0.30 | 56.8 | 57.3 | 55.7 | 1.088 | 2.25 |
| ff | 0.30 | 51.2 | 31.7 | 31.3 | 1.030 | 2.09 |

The first PFD gave a charge gain of 1.045 and an offset of 1.98 ps at tt, and 1.054 and 1.20 ps at ss, in the same bench. pfd_dead_zone_ps stays below 0.6 ps at every corner.

benches/pump_charge_tb.sp, with the PFD, the pump and the bias generator together, was run once at each corner with `build/venv/bin/python scripts/spicerun.py benches/pump_charge_tb.sp --corner X`. The charge was fitted as Q = Icp (g dt + q0) over the ten offsets of 5 to 100 ps each way, as in the note on the model's phase step, whose figures for the first PFD are given beside.

| Corner | g | q0 (ps) | Largest residual (ps) | g, first PFD | q0, first PFD (ps) |
|---|---|---|---|---|---|
| tt | 1.019 | -1.60 | 0.62 | 1.019 | -1.48 |
| ss | 1.023 | -1.13 | 0.79 | 1.015 | -0.53 |
| ff | 1.021 | -2.60 | 0.74 | 1.020 | -2.88 |

## Other vertices

At the other vertices of the ranges, each with the passives of its process corner, the same bench gave these overlaps.

| Process | vdd (V) | Temperature (C) | pfd_reset_ps |
|---|---|---|---|
| ss | 0.665 | -40 | 49.5 |
| ss | 0.735 | 125 | 47.9 |
| ss | 0.735 | -40 | 50.5 |
| ff | 0.735 | 125 | 39.1 |
| ff | 0.665 | -40 | 42.6 |
| ff | 0.665 | 125 | 38.5 |

Fast silicon at 125 C fell just under 40 ps, because the keeper is weak when hot while Rdly is at its low end with fast passives.

The keeper of attempt 3 held the reset off at ff and -40 C with slow passives. It was replaced by a long keeper whose current a resistor bounds, which also lifted fast silicon at 125 C to 45.2 ps and above (note on the reset hang).
