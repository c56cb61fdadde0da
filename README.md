# bield-tank

bield-tank is a fast-waking LC local oscillator for a duty-cycled sub-GHz sensor radio on SKY130. It wakes from a 1 ns enable edge to full output swing within 100 ns, tunes 0.90 to 1.00 GHz with a 3-bit binary MIM bank, drives a mixer's LO input (200 fF per side) through a differential buffer, and sleeps at under 2 uA. The tank coils are off-core spirals with an n+-diffusion patterned ground shield, modelled by the lumped network of "Q-Enhancement of Spiral Inductor with N+-Diffusion Patterned Ground Shields" (Fig. 4(a), Table 1, NPG row).

```
                           VDD
                +-----------+-----------+
             lo_coil                 lo_coil
                | TP                    | TN
   =============+=======================+============== TP, TN
        |                    |                  |
+-------+----------+  +------+--------+         | AC coupled
| lo_core: NMOS    |  | lo_fine:      |         v
| pair, filtered   |  | 6-bit binary  |     lo_buffer ---> LOP, LON
| 6 mA tail, power-|  | MIM bank      |         ^          200 fF each
| down, 3-bit bank |  +------^--------+         |
+---^-------^------+         |                  |
    |       |             F5..F0                |
    |    EN, B2 B1 B0                           |
    | ITAIL                                     | IBUF
IREF, EN --> lo_bias ---------------------------+
                |
                +--- IDIV ---> divider bias, 100 uA
```

## Results

Every figure below comes from `signoff run signoff/lo.toml` at commit 9e21172 (SIGNOFF PASS) and, for the drawn blocks' and the fine bank's configurations, from `signoff run` on lo_core.toml at the same commit and on lo_bias.toml, lo_buffer.toml and lo_iq.toml at commit 3939f7b (lo_bias, lo_buffer and lo_fine have not changed since), with lo_core, lo_bias and lo_buffer simulated from their extracted layouts (Magic, capacitance only, each device's fingers joined), lo_fine from its schematic (signoff reports these rows as met on the schematic for that reason), wire-load estimates on the routes between them, and the NPG coil model. The specification's rows hold the fine code at F = 32. The worst value over the corners tt, ss_cold, ss_hot and ff_hot is given, with the corner and code where it occurs. The View column says whether a figure comes from the transistors (the whole circuit on that view), the Python model or the coil model. The rows of each drawn block alone come from `signoff run` on its own configuration (each SIGNOFF PASS). The datasheet, doc/datasheet.rst, gives every row by corner.

| Row | Limit | Result | Where | View |
|---|---|---|---|---|
| Codes in the 0.90 to 1.00 GHz band | at least 1 | 3 | tt (4 at ss_cold, ss_hot and ff_hot) | transistors |
| Frequency at code 4 | 0.90 to 1.00 GHz | 0.924 GHz | tt | transistors |
| Start-up, enable to 90% of final output | 100 ns | 30.8 ns | ss_cold, code 7 | transistors |
| Start-up over 8 mismatch seeds | 100 ns | 23.6 ns | tt, code 7 | transistors |
| Start-up, stretch | 40 ns | 30.8 ns (met) | ss_cold, code 7 | transistors |
| Output, peak differential | at least 400 mV | 619 mV | ff_hot, code 7 | transistors |
| Output over 8 mismatch seeds | at least 400 mV | 661 mV | tt, code 7 | transistors |
| Supply current while running | 10.5 mA | 8.59 mA | tt, code 0 | transistors |
| Sleep current, reference off | 2 uA | 0.011 uA | ff_hot, code 0 | transistors |
| Phase noise at 1 MHz, an estimate from .noise, the tail current's term included | -112 dBc/Hz | -117.4 dBc/Hz | ff_hot, code 0 | model |
| Phase noise at 1 MHz, stretch, an estimate from .noise | -120 dBc/Hz | -117.4 dBc/Hz (missed at tt, ss_hot and ff_hot) | ff_hot, code 0 | model |
| Model against transistors, frequency, worst of 8 codes | 1% | 0.118% | ss_cold | model and transistors |
| Coil Q, reduced form against S11, 0.5 to 2 GHz | 2% | 3e-13% (printed as 0) | no corners | coil model |

The start-up rows are taken with the testbench's ideal 100 uA reference on through sleep, which pulls the opened IREF pin below VSS. A reference that is off in sleep, or one that cannot pull the pin below VSS, gives a longer start-up.

The project adds rows of its own, also met:

| Row | Limit | Result | Where | View |
|---|---|---|---|---|
| Frequency settling, enable to the last 10-cycle span 100 ppm or more off the final frequency | 100 ns | 66.1 ns | ff_hot, code 0 | transistors |
| Agreement detector's thresholds, tail gate below and above the diode | 8 to 20 mV | 12.6 to 18.4 mV below, 11.1 to 15.3 mV above | ss_cold to ff_hot below, ff_hot to ss_hot above | transistors |
| Peak gate-drain voltage of the open bank switches, coarse and fine | 1.98 V | 1.56 V | ff_hot, code 0 | transistors |
| Peak gate-bulk voltage of the pair | 1.98 V | 1.19 V | ff_hot, code 0 | transistors |
| Mirror compliance, the largest change of ITAIL, IBUF and IDIV for 0.1 V toward VDD | 0.5% | 0.40% | ss_hot | transistors |
| Tail compliance, the larger change of the core's tail at CS and the buffer's tail for 0.1 V toward VSS | 1% | 0.73% | ss_hot | transistors |
| Codes in band, lo_core alone with its coils and lo_fine at F = 32 (signoff/lo_core.toml) | at least 1 | 4 | every corner | transistors |
| ITAIL over IREF, outputs held at their running voltages (signoff/lo_bias.toml) | 1.94 to 2.06 | 1.989 to 2.003 | ss_cold, ff_hot | transistors |
| IBUF over IREF, the same (signoff/lo_bias.toml) | 0.97 to 1.03 | 0.992 to 1.001 | ss_cold, ff_hot | transistors |
| IDIV over IREF, the same (signoff/lo_bias.toml) | 0.97 to 1.03 | 0.996 to 1.002 | ss_cold, ff_hot | transistors |
| lo_buffer alone, swing into 200 fF a side from 600 mV at 1.0 GHz (signoff/lo_buffer.toml) | at least 400 mV | 511 mV | ff_hot | transistors |

The fine bank's rows sit in signoff/lo_iq.toml, the project's own configuration, which ends SIGNOFF OPEN in that run: every row is met but fine_points, which stands in signoff/pending. Range, step and monotonicity over all 512 codes are judged on the model's f(B, F) tables, which are held to the transistors at the fine bench's twelve points.

| Row | Limit | Result | Where | View |
|---|---|---|---|---|
| Fine range, in coarse steps, the smallest over codes 0 to 6 | at least 1.2 | 1.30 | ff_hot (1.41 to 1.54 elsewhere) | model |
| Largest fine step | 0.1% of f | 0.098% | ss_cold | model |
| Fine steps that do not lower f, of 504 | 0 | 0 | every corner | model |
| Model against transistors at F = 0, 1, 31, 32, 62, 63 and codes 0 and 7 | 1% | 0.237% | ss_hot | model and transistors |
| Band's bottom, code 7 at F = 63 | at most 0.90 GHz | 0.891 GHz | ff_hot | transistors |
| Fine points inside the divider's input range, 0.80 to 1.15 GHz | 0.80 to 1.15 GHz | 0.791 to 1.115 GHz (not met, pending) | ss_hot, code 7, F = 63 | transistors |
| Q of each fine bit's closed units at 0.84 GHz, the worst bit | at least 30 | 44.3 | ss_hot | transistors |

`make fine-sweep` runs all 64 fine codes at codes 0 and 7 and the four corners on transistors (512 runs, 15 minutes on 4 cores). At commit c1fafe5 (lo_fine's schematic, the other blocks extracted) every step lowered f and the largest was 0.096% of f, at ss_cold, code 0 (design notes, lo_fine).

Every planted fault was caught: bank_return_vdd (code 4 at 1.045 GHz, no code in band) and tail_copies_long in the lo.toml run above, itail_via_missing (LVS) in the lo_core.toml run of the same commit. tail_copies_long is caught at ss_hot, where its code 7 no longer settles on the transistors and the model bench gives no estimate, and at ff_hot by the estimate, -111.2 dBc/Hz, with the loop gain at code 4 at least 1.23 (design review, the model-figure fault).

| Block | Size | Area | Devices drawn |
|---|---|---|---|
| lo_core | 177.25 um by 193.75 um | 34,342 um² | pair, tail with its gate filter, bypass timing and agreement detector, power-down switch and bank in a deep n-well with a 3 um p+ guard ring |
| lo_bias | 147.3 um by 130.7 um | 19,251 um² | mirror rows of five units, replica bias, control devices, 20 pF of decoupling |
| lo_buffer | 57.85 um by 60.35 um | 3,491 um² | pair in a p-well pocket of a deep n-well, cascode and tail rows, coupling capacitors and resistors |

The areas are the figures CELL.area_um2 of the same run. Each block passes DRC (the kit's KLayout deck and Magic's full rules) and LVS. lo_core's extraction adds about 0.4 pF to each tank node. Part of that, and about 7 fF on each of lo_buffer's inputs, is metal4 over metal3 under the MIM top plates, which Magic counts beside the MIM model's own capacitance (see signoff/pending). The band is tuned to the extraction as signed off.

![lo_core layout](doc/lo_core_layout.png)

![lo_bias layout](doc/lo_bias_layout.png)

![lo_buffer layout](doc/lo_buffer_layout.png)

The plots are written by `make plot` from the layouts that `make layout` draws.

## Quick start

The tools below must be on the PATH, with the SKY130 kit under `$PDK_ROOT`:

| Tool | Use |
|---|---|
| signoff | the project's sign-off |
| xschem | netlists of the schematic leaves |
| Magic | the blocks' layouts, their DRC and extraction |
| Netgen | LVS |
| KLayout | the kit's DRC deck, and the layout plot (its Python module, as `$PYTHON_EXE`) |
| ngspice | every bench |
| python3 with venv | the wake bench's measurement script, the model and coil benches, and the tests |
| ImageMagick (`convert`) | the schematic plots of `make schematic-plots` and `make datasheet`, outside CI |

Two commands set up and run everything on a fresh machine:

```
make          # netlists and layout, then the wake-up bench at tt, codes 0 and 7, with its figures
make check    # the tests and signoff run on lo.toml, lo_core.toml, lo_bias.toml, lo_buffer.toml and lo_iq.toml, side by side
```

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN would mean that everything that failed is on the pending list in `signoff/pending`. signoff/lo.toml and the three drawn blocks' configurations end SIGNOFF PASS, and signoff/lo_iq.toml, the project's own rows for the fine bank, ends SIGNOFF OPEN with its one unmet row on the pending list. The pending list, which CI prints, holds one extraction caveat as a tool row, that row, the phase-noise stretch row, which gates nothing and is missed at three corners, and the parts of the quadrature divider and frequency lock that are not built yet.

`.ci/run` took 1011 s of wall time on 8 cores on a clean clone of commit 05f1af4, against the specification's aim of 30 minutes: the build, then the tests and the five sign-off runs side by side. The whole circuit's rows took 506 s there and its two faults 457 s, and lo_iq.toml's rows 503 s on 4 cores. The same run took 623 s at commit 2f17442, and single benches run alone took as long on both commits (the model bench at tt 167 s against 165 s, the wake bench at tt, code 7 44 s on each). The model bench makes each block run a second time with 5% more tail current, for the pushing. Each drawn block is simulated from its extraction with each device's fingers joined into one instance, which runs a whole-circuit transient about five times faster than Magic's netlist of one transistor a finger (design notes, extraction). Four targets run outside CI. `make review` runs the design review's extra runs, `make crossings` runs the corner crossings that CI leaves out (fast and hot at 1.62 V, fast and cold at 1.98 V, and slow and fast devices against the opposite passives), `make wake-cases` runs the whole circuit from a supply ramp with EN tied to VDD and the reference switched on at the ramp's end, with the reference switched on after EN, and after short sleeps, and `make ramp-cases` runs it from supply ramps of 0.2 to 100 us with EN tied to VDD and the reference sinking from the ramp's start, both at five corners with lo_core, lo_bias and lo_buffer from their extracted layouts. At commit 9e21172 `make wake-cases` took 3827 s on 8 workers and every case was at least 97.73% of its settled amplitude 100 ns after its enable edge, and at commit cf2872c, the same circuit, `make ramp-cases` took 1703 s on 4 workers, with every case at least 99.58% of its settled amplitude 100 ns after the ramp's end and the supply current at tt at most 9.22 mA (datasheet, Operation).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high runs the oscillator, low gates the mirror, the tail and the buffer |
| B2, B1, B0 | input | bank code, B2 the most significant; a higher code lowers the frequency |
| F5..F0 | input | fine code, F5 the most significant; a higher code lowers the frequency by about 0.07 to 0.1% a step; the specification's benches hold it at 32 |
| IREF | input | 100 uA sunk from the pin; 0.41 V at ss_cold to 1.01 V at ff_hot |
| LOP, LON | output | buffer outputs, 200 fF per side |
| IDIV | output | 100 uA sourced while EN is high, for the divider's bias; left unloaded by lo_top's own benches |

## Contents

| Path | Contents |
|---|---|
| ip/lo_core.sch, lo_fine.sch, lo_bias.sch, lo_buffer.sch | xschem leaves, each written by the script beside it (`make schematics`); lo_fine is not drawn and is simulated from its schematic |
| ip/lo_coil.spice, ip/lo_top.spice | hand-written coil model and top level |
| layout/lo_core.tcl, lo_bias.tcl, lo_buffer.tcl | each block's layout, drawn by Magic from the kit's device generators with the steps in layout/draw.tcl (`make layout`) |
| layout/extract.tcl, layout/join.py | each block's extraction, with each device's fingers joined into one instance, which every configuration simulates (`make layout`) |
| layout/plot_layout.py | writes doc/CELL_layout.png from a layout (`make plot`) |
| benches/ | ngspice decks (wake, tune, sleep, bias, tails, agree, core, buffer, fine, fine_q, and the wake cases powerup, late_ref, resleep and ramp with their shared wake_cases.spice), the start-up measurement, the model and coil command benches (model_bench.py, coil.py) and the summary of the fine sweep (fine_sweep.py) |
| model/ | the Python model: tank and frequency, the fine bank's f(B, F) table, describing function and amplitude, start-up envelope, Leeson phase noise, the coil's Q |
| signoff/ | the configurations, the locked limits, the project's own limits (the drawn blocks and lo_iq.toml, the fine bank's rows) and the pending list |
| review/crossings.toml, wake_cases.toml, ramp_cases.toml | the corners and rows of `make crossings`, `make wake-cases` and `make ramp-cases` |
| tests/ | tests of the measurements, the model, the coil's Q, the finger-joining script, the fine sweep's summary and the datasheet script, the dead-tail tune case, their inputs (tests/cases) and the planted faults |
| doc/ | datasheet (datasheet.rst, written with its plots by `make datasheet` from a run), model and coil manuals, design review, design notes, schematic and layout plots |
