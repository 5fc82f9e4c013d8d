# Cacora

Cacora is a per-tile clock PLL for a many-core accelerator, on the ASAP7 predictive FinFET
kit. It multiplies a 250 MHz reference by N = 10 to 20, so each tile runs at 2.5 to 5.0 GHz
in 250 MHz steps, from a 0.7 V supply (±5%) over -40 to 125 °C. The oscillator is a
four-stage differential ring whose PMOS pull-ups are driven from two stages back (negative
skew). NMOS equalizers across each output pair tune it finely on vctrl, and a 5-bit bank of
switched capacitors sets its band. The design is pre-layout, in hand-written SPICE.

```
ref_clk ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► ring VCO ──► CML-to-CMOS ──► clk_out
             ▲              ▲ icp[4:0]      ▲ hold, vset           ▲ band[4:0]      │ clk_div
             │              │               │                      │                ▼
             └── div_clk ◄──┴─ divider: 2/3 ratioed-latch prescaler, P/S counters, cal counter
 bias generator: pump reference current (Vref/R), CML tail bias, vset taps
```

## Results

<!-- results begin -->
<!-- results end -->

## Use

Two commands do all the set-up on a fresh machine with the image's tools (ngspice 45 with
OSDI, the ASAP7 kit under `$PDK_ROOT`, and `signoff`):

| Command | What it does |
|---|---|
| `make lock` | runs the closed loop on transistors at the typical corner, prints its figures, and writes the lock transient and tuning-curve plots to `doc/plots/` |
| `make check` | runs the tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; `.ci/run` calls it |

`make blocks CORNER=ss` prints every block figure at one corner, and
`make bench DECK=benches/ring_vco_tb.sp CORNER=ff` runs one bench deck.
`make slice` times a 5 ns slice of the whole transistor loop at each corner.

## Sign-off

The project needs `signoff`, the sign-off command of this flow, installed on the machine.
`signoff run signoff/pll.toml` runs the benches at the three corners of the locked limits
and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. A verdict of SIGNOFF OPEN means that everything that failed is
listed, with its reason, in `signoff/pending`, which `make check` prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and `pll_core.sp`, which places them |
| benches/ | plain ngspice decks, one or more a block, and the loop decks |
| scripts/ | the measurement code that runs the decks and turns waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, design failure notes and plots |
