# WALC

WALC (Wave-clocked Adiabatic Logic Cells) is a library of dual-rail
pass-transistor adiabatic cells for the IHP SG13G2 process. The circuits are
the PAL-2N, PAL-2NB and PAL-2NF stages of "Pass-Transistor Adiabatic Logic
Circuits with NMOS Pull-Down Configuration and Feedback Structure" (Xie and
Ruan), sized for the kit's 1.2 V devices. Each stage is powered by one of four
sinusoidal power clocks, and the cells sit in the same rows as sg13g2_stdcell.

## 1. Build and test

The library is built and checked with two commands.

    make
    make test

`make` creates a Python environment in .venv, writes the Magic Tcl of every
drawn cell and runs Magic in batch to make its layout, GDS and LEF under
build/. It then extracts each cell with `signoff extract`, characterises the
extracted netlists with ngspice at the three corners (`walc characterise`,
Liberty under build/lib/) and writes the Verilog models from the typical
Liberty (`walc verilog`, under build/verilog/), and writes the bench decks
(`walc benches`, under build/benches/).
`make test` runs the unit tests and then the whole sign-off run,
`signoff run signoff/walc.toml`, which also runs the chain bench and the
pipeline screen on the extracted netlists. A cell is signed off only when
the last line of that run reads SIGNOFF PASS. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason.

Each setup and hold search starts from the value and condition that the last
characterisation found, kept beside each Liberty file in
lib/walc_CORNER_seeds.tsv with the digest of the netlist it was taken on. A
cell whose netlist changed, or `walc characterise --fresh`, searches from the
start. The typical corner then runs first and the two slow corners start from
its result, so `walc characterise --corner` with a slow corner alone reads
the typical result already in build/char/ and stops if it was taken on
another netlist.

After a change to a cell description, `make update` copies the built Tcl,
LEF, Liberty, seeds, Verilog and bench decks over the committed views, which
sign-off compares with every build.

## 2. Tools

The following tools must be on the PATH, with the IHP SG13G2 kit under
$PDK_ROOT.

| Tool | Used for |
|---|---|
| Python 3.11 | the `walc` package, which draws and characterises the cells and reads the bench runs (numpy; matplotlib for the plots) |
| Magic 8.3 | layout, GDS and LEF from the generated Tcl |
| ngspice | characterisation, and the benches under sign-off |
| KLayout, Netgen | run by sign-off for DRC and LVS |
| `signoff` | the project's sign-off command (`signoff help`) |

## 3. Cells

The cells drawn so far are listed in the following table. Every cell is two
kit rows high (7.56 um) on the site WalcSite of lef/walc_site.lef.

| Cell | Function | Width | Devices |
|---|---|---|---|
| wa_pal2n_buf | PAL-2N buffer, Y = A, clamps gated by YB and Y | 2.88 um (6 sites) | 6 |
| wa_pal2nb_buf | PAL-2NB buffer, Y = A, clamps gated by AB and A | 3.36 um (7 sites) | 6 |
| wa_pal2nf_buf_1 | PAL-2NF buffer, as wa_pal2n_buf with feedback NMOS from PCy gated by Z and ZB | 2.88 um (6 sites) | 8 |
| wa_pal2n_mux2 | PAL-2N 2:1 multiplexer, Y = IN1 S + IN2 SB | 3.84 um (8 sites) | 12 |
| wa_pal2nf_mux2 | PAL-2NF 2:1 multiplexer with its own feedback stage on PCz | 8.16 um (17 sites) | 20 |

The layout rules of the cells, their pins and their use of Metal2 are given
in the cell template (doc/). Every drawn cell is characterised and has a
datasheet in doc/cells/, with its model and its arcs at the three corners of
lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib. The tables of values in the datasheets are
printed from those files by `python -m walc.tables CELL`. The two
multiplexers are open at slow_1p08V_m40C (their datasheets, Section 6).

The chain bench runs the buffers in the paper's five-stage shift registers
beside five sg13g2_buf_1 at the same data rate (the bench report of the
WALC cells, in doc/). In the signoff run of issue 12 the PAL-2NF2
chain worked up to 200 MHz at typ_1p20V_25C, 100 MHz at mos_ss and 125 C
and 50 MHz at mos_ss and -40 C, and at 10 MHz and typ_1p20V_25C, with the
paper's 0101 input, which switches every CMOS stage in each cycle, it took
0.032 of the energy per cycle and stage of the CMOS chain.

The pipeline screen runs every drawn cell between a driver and a receiver
of the library at the three corners and at seven clocks from 1 MHz to 400 MHz
(the pipeline screen of the WALC cells, in doc/). Every cell works at 1 MHz
at every corner. The highest clock at which each cell works is given in its
datasheet, and in the signoff run of issue 18 wa_pal2n_buf and wa_pal2n_mux2
worked at slow_1p08V_m40C only at 1 MHz. A cell works only up to that clock,
which the Liberty cannot carry as a limit that OpenSTA checks.

The other cells of release 1 and 2 are listed in signoff/walc.toml and stand
in signoff/pending until they are drawn.

## 4. Folders

The source folders are given in the following table.

| Folder | Contents |
|---|---|
| walc/ | the package: template, cell descriptions, layout generator, Tcl and LEF writers, characteriser, Liberty and Verilog writers |
| cdl/ | hand-written schematics, one for each cell |
| tcl/ | generated Magic Tcl, one for each cell |
| lef/ | generated LEF abstracts and the site |
| lib/ | generated Liberty, one file for each corner |
| verilog/ | generated behavioural Verilog, one for each cell |
| benches/ | generated ngspice bench decks, run by sign-off |
| signoff/ | sign-off configuration, the specification's limits and the open items |
| doc/ | template, design review record, CI time budget and cell datasheets (doc/cells/) |
| tests/ | unit tests, with their inputs in tests/cases and the planted mistakes of their copies in tests/cases/planted |
| study/ | design studies with their decks and scripts |

## 5. Documents

The project keeps the following documents beside the code.

| Document | Folder | Contents |
|---|---|---|
| Cell template | doc/ | site, rails, wells, taps and pins of the double-height cells |
| Design review record | doc/ | every finding against the plan, its fix and what covers it |
| CI time budget | doc/ | core-minutes by step, and the measured CI runs |
| Cell datasheets | doc/cells/ | function, pins, devices, model and arcs of each characterised cell |
| Bench report of the WALC cells | doc/ | the chain bench, its figures at every clock and corner, and the sizing it set |
| Pipeline screen of the WALC cells | doc/ | every drawn cell between library stages, where each cell works, and its highest clock at each corner |
| Schematic sizing study of the WALC buffer stages | study/sizing/ | widths of the buffer stages and the runs behind them |
| Checks of the characterisation cuts | study/characterisation/ | which delay histories and states the characterisation can leave out, and the Liberty with each cut against the one without it |
