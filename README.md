# 6.4 GHz integer-N clock generator on IHP SG13G2

This IP is an integer-N charge-pump PLL that multiplies a 195 to 200 MHz reference by 32 to clock a stacked-memory PHY at 6.24 to 6.40 GHz. A differential Colpitts LC oscillator with a 15-unit thermometer capacitor bank and a segmented MOS varactor sets the frequency, and a control block in synthesisable SystemVerilog (pll_ctrl) calibrates the tail current and the band after reset and then watches the lock. Post-dividers give /1, /2 and /4, and a CML driver delivers the clock. Every analog block is a hand-written transistor netlist on sg13_lv devices at 1.2 V (1.14 to 1.26 V), from -40 to 105 C, and a NumPy/SciPy phase-domain model predicts the loop's bandwidth, phase margin, lock time and jitter from what the benches measure on those netlists.

```
            ┌──────────────────────── pll_ctrl (rtl/) ─────────────────────────┐
            │ band[14:0]  tail[4:0]  hold  cp_en  div_sel, div_req   lock, lol │
            └────┬───────────┬─────────┬─────┬──────────┬──────────────▲───▲───┘
                 │           │         │     │          │   clk_logic  │   │ fb_half, amp_ok
ref_in ─► pfd ─up/dn─► cp ─► lpf ─vtune─► vco ◄─ coil, vco_bank         │   │
           ▲                              │ tankp/tankn                 │   │
           │ fb (200 MHz)                 ├─► div2_cml ─► div_tspc ─► fb, fb_half
           └──────────────────────────────┤              (ref_buf /2 ─► clk_logic)
                                          ├─► postdiv ─► outbuf ─► clk_out_p/n
                                          └─► peakdet ─► amp_ok
bias ─► reference currents and vhold to every block
```

## Results

RESULTS_TABLE

Figures marked schematic come from ngspice on the transistor netlists with the kit's junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. Figures marked model come from the phase-domain model in `model/`, fed with what the model bench measured on the netlists at that corner. Rows that are missed are listed in `signoff/pending` with their best figure and cause, together with every part of the specification not yet built. `doc/datasheet.md` gives the ports and the rest of the figures, and `doc/failures.md` the design failures met on the way.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, and SIGNOFF FAIL that something failed that is not.

The main job, the closed loop on transistors at the typical corner followed by the loop model at the gain, pump current and filter that the loop bench measured:

    make loop

The tests: the unit tests, then `signoff run signoff/pll.toml` whole, then the open items:

    make test

Both targets install the Python packages first. `.ci/run` runs `make test` with an empty HOME and prints its wall time and the CPU time of everything it started.

CI_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the coil model and pll_analog, which instantiates the blocks |
| rtl/, tb/ | pll_ctrl, one module a file, and its self-checking testbench around a behavioural model of the analog side |
| scripts/ | the command benches (vco, startup, pfdcp, outclk, loop, model, logic), the oscillator runs they share, the ngspice runner, the measurement code and the plots |
| bench/ | plain ngspice decks used while designing the blocks, and the fitted oscillator and dividers of the loop bench |
| model/ | the phase-domain loop model, its acquisition and noise |
| tests/ | pytest, with cases/ for inputs the project writes |
| signoff/ | pll.limits.toml (the locked copy), pll.toml, the planted faults and pending |
| doc/ | the datasheet, design_review.rst, failures.md, model.md and the plots |
