# Alrune

Alrune is a Python library of matched analog layout primitives on IHP SG13G2.
Each cell is written once, as a placement description in TOML. The tiler
turns the description into GDS through klayout.db and the netlister turns the
same description into a SPICE subcircuit, so LVS compares two outputs of one
source. The first block built from it is stage 1 of a SHA-less pipelined ADC:
a fully differential 1.5-bit MDAC on sg13_hv_nmos and sg13_hv_pmos at 3.3 V.

## 1. Cells

The cells drawn so far are listed below. Each is clean in the drc, lvs and
pex checks of the `signoff` command.

| Cell        | Description                                                          |
|-------------|----------------------------------------------------------------------|
| `cap_array` | C1/C2 common-centroid array, four 250 fF cap_cmim units per capacitor, dummy ring, shielded summing wires |
| `cap_pair`  | one unit of each summing side, the reference for the coupling measurement |
| `hv_pair_nmos` | common-centroid sg13_hv_nmos input pair, 250 um / 0.5 um per side in 40 fingers of 6.25 um, isolated p-well over nBuLay, n-well and p+ substrate rings |
| `hv_pair_pmos` | common-centroid sg13_hv_pmos pair, 80 um / 0.5 um per side, n+ tap and p+ substrate rings |
| `hv_mirror_nmos` | interdigitated 1:1:1 sg13_hv_nmos mirror with dummies, isolated p-well, n-well and p+ substrate rings |
| `hv_mirror_pmos` | interdigitated 1:1:1 sg13_hv_pmos mirror with dummies, n+ tap and p+ substrate rings |

The grid cells below hold the transistors of the OTA, one matched group a
cell. Each sits in its own rings, one row of fingers a cell to keep every
finger within the kit's latch-up distance of a tap. The matched cells put the
drain centroids of their two halves on one point.

| Cell        | Devices                                                              |
|-------------|----------------------------------------------------------------------|
| `ota_in`    | input pair MIP, MIN, 39 fingers each, matched                        |
| `ota_incas` | input cascodes MQP, MQN, matched                                     |
| `ota_tail`  | tail MT and its replica MB9                                          |
| `ota_src`   | one fifth of the PMOS sources MSP, MSN, matched, placed five times   |
| `ota_pbias` | PMOS bias fingers MB3, MB6, MB8                                      |
| `ota_pcas`  | PMOS cascodes MCP, MCN, matched                                      |
| `ota_ncas`  | NMOS cascodes MNP, MNN, matched                                      |
| `ota_sink`  | one third of the NMOS sinks MKP, MKN, matched, placed three times    |
| `ota_nbias` | NMOS bias fingers MB1, MB2, MB4, matched                             |
| `ota_mb5`, `ota_mb7`, `ota_mb10` | cascode and input-cascode bias diodes           |
| `ota_cmfb_n`, `ota_cmfb_p`, `ota_cmfb_sn`, `ota_cmfb_sp` | CMFB switches, clock inverters and the PHI1 output short |

The blocks below list instances of cells and primitive devices, each with a
position and an orientation, and the routes and rings that join them. The
assembler places the instances as cell references and draws the routes with
their vias. The netlister reads the instances alone, so LVS proves that the
drawn wires make the nets that the description names.

| Block       | Description                                                          |
|-------------|----------------------------------------------------------------------|
| `ota`       | folded-cascode OTA of stage 1, `ota_amp` and `ota_cmfb` joined, p+ substrate ring |
| `ota_amp`   | input pair, tail, PMOS sources and cascodes, NMOS cascodes and sinks, bias generator fed by IBIAS, bias decoupling |
| `ota_cmfb`  | switched-capacitor CMFB on the tail gate and the PHI1 output short   |

## 2. Set-up and Sign-off

The project needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Magic,
Netgen, KLayout, ngspice and the sign-off tool `signoff` on the path. Two
commands are used. Their wall times are those that `.ci/run` printed on
commit abf6fd5 with 2 cores, where the whole run took 23 min 20 s.

| Command     | What it does                                                                 | Wall time on 2 cores |
|-------------|------------------------------------------------------------------------------|----------------------|
| `make`      | installs the Python dependencies into `.venv` and builds every layout and netlist from source | 26 s                 |
| `make test` | makes the merged sign-off netlists, runs pytest, then `signoff run signoff/mdac.toml` | 22 min 53 s          |

`signoff` is the project's sign-off tool. It judges what the project has
built and builds nothing itself. Every cell and block in section 1 is clean in
its drc, lvs (pins and device sizes) and pex checks. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that fails stands in `signoff/pending`, the list of open items, and it
exits 0, so `make test` passes while those items stand. CI prints that list
on every run, and no release is made while it holds a row.

The cells with MOS fingers are simulated on the project's own extracted
netlists in `build/merged/`, written by `make merged`. Each is Magic's netlist
from `signoff extract` with every set of parallel fingers (same model, L, W
and nets, drain and source in either order) written as one instance with m
equal to the finger count and the mean ad, as, pd and ps. Every capacitor is
kept and MIM units are never merged. `signoff/mdac.toml` names them through
the `extracted` key. `-D merged=` on any signoff command turns back to
Magic's netlist with one device a finger.

The results of a run are in `build/signoff/mdac/`: `report.json` holds the
verdict, every figure and every check with its items, `spec/table.md` and
`spec/values.csv` the figures of the specification table, and
`spec/BENCH/POINT/` each bench run with its deck (`run.sp`), its ngspice log
(`run.log`) and the output of its post script (`post.log`).

A bench runs alone with `signoff sim`, for example at one corner on the
extracted layout, or on the schematic:

    signoff sim signoff/mdac.toml ota_clocked --corner ss_hot
    signoff sim signoff/mdac.toml loopgain --corner tt --schematic

CI runs `.ci/run`, which installs what it needs, prints `signoff/pending`,
and calls `make` and `make test`.

## 3. Other targets

The targets below are used while designing.

| Target                | What it does                                                       |
|-----------------------|--------------------------------------------------------------------|
| `make merged`         | extracts every cell and block with MOS fingers by `signoff extract` and writes its merged sign-off netlist to `build/merged/` (`alrune/compiler/merged.py`) |
| `make views`          | copies the built netlists to `cells/*.spice`, the committed views  |
| `make doc/ota.png`    | draws the built `ota` layout into `doc/ota.png`, the committed picture, with `alrune/views/png.py` |
| `make check-centroid` | centroid coincidence of the MIM groups of `cap_array` and of the matched drain groups of every MOS pair and mirror (dummies not compared), on their GDS |
| `make check-rings`    | every guard ring of the grid cells and of `ota` closed layer by layer, contacted on every side, around its gates and tied to its supply, nBuLay under every n-well ring for nmosi.d, on the GDS |
| `make check-floating` | traces every piece of metal of `cap_array`, `cap_pair` and `ota` to a device or to the VSSA label, and fails on floating metal |
| `make check-coupling` | extracts `cap_array` and `cap_pair` and prints every summing-node coupling and the C1/C2 ratio per side |
| `make check-symmetry` | compares the couplings of every net to the two halves of each pair, crosswise between pairs and in total to the quiet nets, on the merged netlist of `ota` (pairs and quiet nets named in `cells/ota.toml`) |
| `make cap-mismatch`   | Monte Carlo of the C1/C2 ratio of the extracted `cap_array` (`SAMPLES=40`) |
| `make hv-mismatch`    | Monte Carlo of the pair offsets and mirror ratios of the HV MOS cells, extracted one device a finger and schematic, against a hand calculation (`SAMPLES=40`) |
| `make bench-tiler`    | compile time of square MIM grids of 6, 10, 16 and 24 sites a side  |
| `make gmid-tables`    | sweeps sg13_hv_nmos and sg13_hv_pmos at every corner into the committed gm/Id tables `alrune/design/tables/*.csv` |
| `make ota-search`     | loop figures of the full OTA at every grid point of the input gm/Id and the source and cascode sizes at ss_hot, committed as `alrune/design/ota_search.csv` |
| `make sizing`         | the stage-1 sizing study: writes `alrune/design/stage1.json` and `doc/sizing.rst` from the tables and the kit's models |
| `make signoff`        | `signoff run signoff/mdac.toml` alone                              |

The OTA testbenches run with `signoff sim signoff/mdac.toml BENCH`, on the
extracted layout, or with `--schematic` on the schematic. They are listed
below.

| Bench          | What it prints                                                        |
|----------------|-----------------------------------------------------------------------|
| `loopgain`     | OTA gain at three swings, each with the output common mode at its refresh level and held 20 mV above VCM, differential and common-mode loops, supply current |
| `ota_clocked`  | output common mode at the end of PHI2 and 20 ns into it for four residues, differential kick before PHI2, differential shift for a 50 mV input common-mode step, settling preview, seconds per cycle |
| `ota_op`       | smallest saturation margin and supply current, on the schematic only because it probes devices by name |
| `ota_openloop` | the open-loop reference of the gain                                   |

`--at reference=1` runs `loopgain` and `ota_clocked` at the reference
setting (reltol = 1e-5, and a 5 ps maximum step in the transient).

## 4. Layout

The folders are arranged by what they produce.

| Folder            | Contents                                                                 |
|-------------------|--------------------------------------------------------------------------|
| `alrune/pdk`      | layer numbers read from the kit, rule table                              |
| `alrune/devices`  | cap_cmim unit, MOS finger rows, ring bands and shape helpers             |
| `alrune/compiler` | description reader, MIM tiler, MOS cell builder, block assembler, netlister, build command, layout fingerprints, merged sign-off netlist |
| `alrune/checks`   | centroid coincidence, guard rings, floating metal and summing-node coupling |
| `alrune/views`    | layout picture                                                           |
| `alrune/design`   | kit corners and coefficients, gm/Id tables, stage scaling, half-circuit and full-OTA sizing, settling, loop, PSRR and budget study, simulation time estimate |
| `cells`           | placement descriptions and committed netlist views                       |
| `signoff`         | sign-off configuration, locked limits, open items                        |
| `benches`         | ngspice decks and their post scripts, the tiler benchmark (the batch runner is `alrune/spice.py`, the loop, clocked and operating-point readers `alrune/loop.py`, `alrune/clocked.py` and `alrune/operating.py`) |
| `tests`           | pytest, with `cases/`, `fixtures/` and `faults/`                         |
| `doc`             | design review table, datasheets of `cap_array`, of the HV MOS cells and of the OTA, sizing report |
