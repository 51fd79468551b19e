# onyx-rowguard

onyx-rowguard is a SKY130 standard-cell library for a leakage-biased read bus
at 0.5 V, together with rowguard, a Python kit on klayout.db that checks the
physical views of any cell library against a rule table. The library is
called on12 after its template of 12 horizontal tracks. At 0.5 V every device
works near or below threshold, so the cells use nfet_01v8_lvt pull-downs with
pfet_01v8 pull-ups, and the slow corner is the cold one.

## The on12 template

Every number of the template is held once in `rules/on12.toml`, and the cell
generators, the LEF writer and rowguard read it from there.

| item | value |
| --- | --- |
| cell height | 4.08 um, 12 tracks of 0.34 um |
| site | on12site, 0.46 x 4.08 um, CLASS CORE, SYMMETRY Y |
| rails | VGND and VPWR on met1, 0.48 um wide on the bottom and top edges, li1 under them stitched by mcon every 0.46 um |
| met1 tracks | y = 0.17 + 0.34 k; tracks 1 to 10 are free for signals |
| li1 tracks | x = 0.23 + 0.46 i, one per site; every pin is centred on one |
| nwell | bottom edge at 1.78 um in every cell, 0.19 um past the top edge |
| implants | nsdm below 1.78 um and psdm above, both 0.19 um past the row edges; lvtn from 0 to 1.40 um over the whole width |
| taps | none in logic cells; on12_tap_1 holds the ntap and the ptap, and no diffusion may lie more than 15 um from one (LU.2, LU.3) |

Devices sit in two bands: nfets between 0.34 and 1.22 um and pfets between
1.96 and 3.78 um. The gap keeps a pfet_01v8_hvt 0.74 um from any lvt gate, as
Magic's lvtn.9 rule asks, and the poly contacts sit between the bands on met1
track 4 under one npc strip. The transistors, taps, rails and contacts are our
own klayout.db PCells in `pcells/`, which refuse any size that the kit's models
do not cover (an nfet_01v8_lvt finger under 0.42 um, for example).

## Cells

| cell | function | devices, W/L in um | sites | area |
| --- | --- | --- | --- | --- |
| on12_inv_1 | Y = !A | nfet_01v8_lvt 0.42/0.35, pfet_01v8 1.50/0.18 | 3 | 5.63 um2 |
| on12_mux2_1 | X = S ? A1 : A0 | nfet_01v8_lvt 0.42/0.35 (five), pfet_01v8 1.50/0.18 (inverters) and 0.42/0.18 (transmission gates) | 11 | 20.64 um2 |
| on12_gdimux2_1 | X = S ? A1 : A0 | nfet_01v8_lvt 1.68/0.35 (GDI), 0.84/0.35 (two, stack) and 0.42/0.35 (output), nfet_01v8 0.42/0.50 (restoring), pfet_01v8 0.84/0.16 (GDI), 0.42/0.35 (restoring), 1.80/0.16 (two, stack) and 1.50/0.18 (output) | 14 | 26.28 um2 |
| on12_tap_1 | ntap to VPWR, ptap to VGND | none | 1 | 1.88 um2 |
| on12_fill_1 | wells, implants and rails | none | 1 | 1.88 um2 |
| on12_fill_2 | wells, implants and rails | none | 2 | 3.75 um2 |

The areas are signoff's `CELL.area_um2` figures from `signoff run
signoff/on12.toml`. For comparison, sky130_fd_sc_hd__inv_1 is 3.75 um2 on its
9-track site, so on12_inv_1 costs 1.5 times the area for the taller template.
The pins are on li1. A is on track 1 and Y on track 2, and each crosses free
met1 tracks where an mcon and a met1 landing fit.

on12_mux2_1 is a select inverter, two transmission gates onto an internal
node and an output buffer of two inverters, in three diffusion strips (select
inverter, transmission gates, buffer). Each nfet_01v8_lvt at the length rule's
0.35 um takes 0.63 um along the row, so the five nfets need 4.71 um with the
narrowest breaks and edge margins, more than the 4.60 um of 10 sites. The cell
is therefore 11 sites, 1.83 times sky130_fd_sc_hd__mux2_1 (11.26 um2), above
the plan's bound of 1.5 times. Its pins S, A0, A1 and X are on li1 tracks 0,
3, 5 and 10. Its widths come from a bench of our own at the seven corners
(`make mux-sizing`), whose account is in benches/mux2/results.md.

Gate lengths follow the library's length rule in doc/devices.rst, chosen from
a table of on and off current against length at the seven corners (`make
devices`): nfet_01v8_lvt at 0.35 um for pull-downs and the n side of
transmission gates, pfet_01v8 at 0.18 um for pull-ups and the p side, and
pfet_01v8_hvt at 0.15 um for the precharge device. on12_inv_1 is drawn to it,
from the candidate sizings that `make inverters` draws, extracts, characterises
and compares with its first drawing and with sky130_fd_sc_hd__inv_1.

on12_gdimux2_1 is a GDI stage onto N (S on both gates, A0 at the pfet's
source and A1 at the nfet's), a restoring stage onto NB steered by S (a weak
always-on pair and a branch of two devices in series each way, enabled by S),
and an output inverter, placed in that order from left to right. Its sizes
come from the GDI mux study (`make gdi-study`), which keeps
every DC margin of the restoring stage above 50 mV at the seven corners, and
the generator reads them from the card. A device wider than its band is split
into the fewest fingers that fit, so the GDI nfet is two fingers of 0.84 um
and each branch pfet two of 0.9 um. The two devices of a branch share
diffusion and must match in size, and each GDI device may take at most two
fingers, so that its input stays on one column. The cell is 14 sites. A0 is
on li1 track 0, A1 on track 2, S on track 11 and X on track 13. N and NB
carry plain li1 labels, so a testbench can probe `xdut.N` in the extracted
netlist.

The restoring nfet is nfet_01v8, the standard-threshold device. It sits
0.56 um up in the n band, and the frame opens the lvtn band over its gate by
0.18 um on each side (Magic's lvtn.3a less lvtn.4b). Below the window a
0.38 um strip of lvtn (lvtn.1a) runs the whole row, and the band is whole at
both cell edges, so a neighbour in the row or in the flipped row below meets
the same band as beside any other cell.

The Makefile draws, abstracts and checks every cell folder, but it
characterises and models only the cells that signoff/on12.toml lists. The read port, precharge,
buffer and tie cells of the plan are not drawn yet. They are listed with
every other open item in `signoff/pending`.

## Liberty

Every cell has Liberty at each of the seven locked corners, in
`lib/on12_CORNER.lib`, written by our characteriser in `characterize/` from
ngspice runs on the netlists that `signoff extract` writes. The tables are
NLDM on 5 slews by 5 loads at tt_025C_0v50 and ss_n40C_0v50, the published
corners, and on 3 by 3 (the first, middle and last of each) at ff_100C,
sf_n40C, fs_n40C, sf_100C and fs_100C, to keep CI short. Loads run from 0.5
to 16 fF at every corner, and each arc's slews are scaled from its own pilot
run, because a cell's speed changes by two orders of magnitude between corners. Every
edge starts from the DC operating point of the state before it, since the GDI
mux's inner node creeps for about a thousand delays, and its energy is taken
once the output is within 1% of VDD of its settled level. The units are 1 ns, 1 fF,
1 fJ and 1 pW. The Verilog models take their specify
delays from the typical tables. doc/characterize.rst describes the method.

`make supply` finds each cell's lowest working supply at every corner, by
stepping VDD down from 0.5 V in 10 mV steps inside one ngspice run per cell
and corner, and traces on12_inv_1's DC transfer curve beside it as a second
method. `make kit` runs the same characteriser on the sky130_fd_sc_hd
counterparts and compares area, FO4 delay, energy and leakage with ours at tt
and ss, and `make fo4-supply` plots the FO4 delay of both inverters against
supply. The datasheet, doc/datasheet.rst, gives every logic cell's timing,
energy, leakage and lowest supply and the comparison with the kit, from tables
that `make datasheet-doc` copies in from the last `make lib`, `make supply`
and `make kit`.

## rowguard

rowguard reads a library's GDS and LEF through klayout.db and judges them
against the rule table with five checks, and doc/rowguard.rst says how each
one measures.

| check | what it holds |
| --- | --- |
| grid | every shape and label on the manufacturing grid, a prBoundary at the origin a whole number of sites wide and one template high, every signal pin centred on an li1 track |
| wells | the nwell bottom edge at the template's height in every cell, and no diffusion farther from a tap licon than LU.2 and LU.3 allow, measured as Magic's sky130A deck grows tap reach, in each cell between two taps and in any block |
| lef_gds | LEF SIZE equal to the prBoundary, every LEF pin inside a labelled shape of its own net, every li1 and met1 shape under a PIN or OBS, every GDS pin shape on li1 or met1 that carries a label of its own net |
| abutment | every pair of cells side by side in both flips, with each rail at full width across the joint, the nwell at the same heights on both sides, and no width or spacing error of the wells and implants that the joint adds |
| pin_access | every signal pin with at least one crossing of an li1 track and a free met1 track where a legal mcon and met1 landing fit, clear of the cell's other met1 |

    bin/rowguard check --rules rules/on12.toml --gds build/gds/*.gds --lef build/lef/on12.lef

It exits with 0 when every selected check judged every cell and found
nothing, 1 on any finding, and 2 on an input that it cannot read. `make qa`
runs it on every on12 cell and on a tap block whose diffusion lies exactly
at the latch-up distance from the taps. Each check's planted cases are patches under
`tests/cases/`, and each is also a `[[fault]]` that signoff plants and must
see caught.

`make decks` runs the kit's KLayout deck and Magic, through
`signoff run signoff/decks.toml --only drc`, on every cell that rowguard
judges, the planted copies included, and writes doc/qa_report.rst with the
three verdicts of each cell. Every cell where they differ is listed with its
reason in `tests/misses.toml`.

## Building and signing off

The project needs these tools on PATH: `signoff` (the sign-off command), Magic,
Netgen, ngspice, patch and KLayout's Python module, with `PDK_ROOT` pointing at a
folder that holds sky130A. From the repository's root,

    make signoff    # build the GDS, LEF, Liberty and Verilog, then run the whole sign-off
    make test       # run the tests, rowguard's planted cases among them

The first command writes everything under `build/` and ends with signoff's
verdict. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the pending list.
`.ci/run` runs both commands, `make supply`, `make kit`, `make fo4-supply`, `make qa`, `make decks` and
`make inverters` from a clean build,
and prints the time of each step, the pending list and the misses of
`tests/misses.toml` with their count: the test cases that are known to fail,
and the cells where rowguard and the decks differ. A listed miss still runs,
and the tests fail once it passes.

After a change to a generator or a card, `make views` refreshes the committed
LEF, Liberty and Verilog, the pilot windows in the cell cards and the
inverter candidates' tables, which signoff's rebuilt check holds equal to the
built ones (Liberty figures within 1%), and the datasheet's tables, which a
test holds equal to the last build.

## Repository

| folder | contents |
| --- | --- |
| rules/ | the on12 rule table |
| pcells/ | PCells and the cell frame |
| cells/NAME/ | generator, schematic and cell card of each cell |
| characterize/ | the characteriser and its settings |
| lef/, lib/, verilog/ | committed views, and the LEF and Verilog writers |
| rowguard/ | the QA kit: rule-table loader, GDS and LEF readers, report, checks and row builder |
| bin/ | the `rowguard` command |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| benches/ | ngspice benches of our own |
| doc/ | design review, characterisation, the datasheet (tables from `make datasheet`), the device table and length rule (tables from `make devices` and `make inverters`), rowguard's reference and the QA report (generated by `make decks`) |
| tests/ | pytest, with our inputs and planted cases in tests/cases/ and the known misses in tests/misses.toml |
