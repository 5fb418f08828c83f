# Legar

Legar is a Rust sizing tool and layout generator for one analog block, `ambient_tia`, an ambient-light-rejecting photodiode TIA on SKY130 at 1.8 V. The DC part of the photocurrent is cancelled through R3 by a switched-capacitor servo, so a weak 16 kHz signal can be read under full sun. Legar sizes the block's amplifiers from gm/ID tables swept by ngspice, writes the SPICE netlists and the GDS of the cells from the same sizes, and `signoff` judges the result against the locked specification. Today the two amplifiers `tia_amp` (A1) and `servo_amp` (A2) and the switched-capacitor servo `sc_servo` (C5, C6, their switches, the hold switches and the driver of vrefi_raw, the anti-windup and the clock generator, with A2 inside) are sized and drawn and have rows of their own in signoff; the block is not signed off. Every part that is not built yet stands in `signoff/pending`.

## Tools

- Rust through cargo, with `RUSTUP_HOME=/root/.rustup` and `/root/.cargo/bin` on `PATH`. The GDS is written by the gds21 crate, version 0.2.0. `make` copies the binary that cargo reports to `build/bin/legar`, where signoff's commands find it, so `CARGO_TARGET_DIR` may point anywhere.
- ngspice, Magic, Netgen and KLayout, which signoff calls.
- Python 3 with matplotlib (3.11.2 from PyPI), for the plots that `make gmid` draws.
- The machine's `signoff` command, which runs DRC, LVS, extraction and our testbenches on the extracted netlists.
- `PDK_ROOT` pointing at a kit folder that holds sky130A.

## Use

```
make         # size the amplifiers, build the netlists and layout, sweep the gm/ID tables again, then signoff run signoff/ambient_tia.toml
make test    # build everything from source, cargo test, signoff run whole, print signoff/pending and each step's time
make -j8 gmid   # sweep the 18 gm/ID tables, 3 passives and 6 switch and junction tables into gmid/tables and draw doc/gmid/*.png
make thesis-plot   # the thesis's transfer, equations against ngspice, for doc/design.rst
```

Only a last line of `SIGNOFF PASS` from `signoff` counts as signed off.

## Layout of the repository

| path | contents |
|---|---|
| designs/ | targets, loads and choices for the block's amplifiers and servo, from which `legar size` picks every size |
| gmid/ | the gm/ID, passives and switch sweep decks, their 27 tables (generated, committed) and the plot script |
| src/ | the Rust crate `legar`: `cells/` (one device list per cell), `layout/`, `size/` (corner data, the search, one sizer per cell), `bench/` (the shared deck writer, predict-check, one file per command bench) |
| benches/ | ngspice testbenches, run by signoff through `legar bench NAME`, which puts the resistor model of models/ ahead of the kit's |
| models/ | our res_xhigh_po with a linear body, because the kit's gives ngspice neither its temperature coefficients nor thermal noise |
| signoff/ | signoff configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
| views/ | committed netlists of tia_amp, servo_amp and sc_servo, held equal to the built ones by signoff (LEF and symbol not written yet) |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy (amp_half_miller_cap, caught by three rows, and pfet_table_for_nfet) |
| tests/cases/ | test inputs written for this project |
