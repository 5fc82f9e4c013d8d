# Loop filter refitted to the measured ring gain

The first filter set (10.6 kΩ, 6.9 pF, 0.34 pF) assumed a ring gain of 2.5 GHz/V. The ring bench measured 4.92 GHz/V at the 5.0 GHz lock point at tt, 6.69 GHz/V at ss and 4.11 GHz/V at ff. With the first set a 10 MHz crossover needed code 3 of the 5-bit pump code at tt (about 24 µA), and below code 0 at ss, so the gain trim had no room to turn the current down.

The ring's equalizers tune it harder than the plan assumed. We refitted the filter for 50 µA at code 16 and 4.92 GHz/V with C1/C2 = 20: R = 5.36 kΩ, C1 = 13.6 pF, C2 = 0.68 pF, which keeps 58° of phase margin with the sampling lag. The C1 hold switch was doubled to 384 fins so the larger C1 still settles to the tap. The closed-loop run in bench loop at tt made the first number, and `scripts/loop_fit.py` the new set.
