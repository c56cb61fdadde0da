# bield-tank

bield-tank is a fast-waking LC local oscillator for a duty-cycled sub-GHz sensor radio on SKY130. It wakes from a 1 ns enable edge to full output swing within 100 ns, tunes 0.90 to 1.00 GHz with a 3-bit binary MIM bank, drives a mixer's LO input (200 fF per side) through a differential buffer, and sleeps at under 2 uA. The tank coils are off-core spirals with an n+-diffusion patterned ground shield, modelled by the lumped network of "Q-Enhancement of Spiral Inductor with N+-Diffusion Patterned Ground Shields" (Fig. 4(a), Table 1, NPG row).

```
                         VDD
              +-----------+-----------+
           lo_coil                 lo_coil
              | TP                    | TN
        +-----+-----------------------+-----+
        | lo_core: NMOS pair, 6 mA tail,    |<-- EN, B2 B1 B0
        | power-down switch, 3-bit MIM bank |
        +-----^-----------------------------+
              | ITAIL               TP, TN (AC coupled)
IREF, EN --> lo_bias ---- IBUF ---> lo_buffer ---> LOP, LON
                                                   200 fF each
```

## Results

Every figure below comes from `signoff run signoff/lo.toml` on the schematic netlists of the three leaves (no layout is extracted yet), with the NPG coil model. The worst value over the corners tt, ss_cold, ss_hot and ff_hot is given, with the corner and code where it occurs.

| Row | Limit | Result | Where |
|---|---|---|---|
| Codes in the 0.90 to 1.00 GHz band | at least 1 | 3 | tt, ss_hot, ff_hot (4 at ss_cold) |
| Frequency at code 4 | 0.90 to 1.00 GHz | 0.950 GHz | tt |
| Start-up, enable to 90% of final output | 100 ns | 14.6 ns | ss_hot, code 7 |
| Start-up over 8 mismatch seeds | 100 ns | 9.8 ns | tt, code 7 |
| Start-up, stretch | 40 ns | 14.6 ns (met) | ss_hot, code 7 |
| Output, peak differential | at least 400 mV | 714 mV | ff_hot, code 7 |
| Output over 8 mismatch seeds | at least 400 mV | 747 mV | tt, code 7 |
| Supply current while running | 10.5 mA | 8.44 mA | tt, code 0 |
| Sleep current, reference off | 2 uA | 0.0027 uA | ff_hot, code 0 |
| Phase noise at 1 MHz (model) | -112 dBc/Hz | not built yet | |
| Model against transistors, frequency | 1% | not built yet | |
| Coil Q, two methods | 2% | not built yet | |

The project adds three rows of its own, also met on the schematic: the open bank switches' peak gate-drain voltage (1.61 V at ff_hot, code 0, against 1.98 V), the pair's peak gate-bulk voltage (1.28 V at ff_hot, code 0, against 1.98 V) and the bias mirror's least saturation margin (0.123 V at ss_hot, against 0.1 V).

## Quick start

The tools below must be on the PATH, with the SKY130 kit under `$PDK_ROOT`:

| Tool | Use |
|---|---|
| signoff | the project's sign-off |
| xschem | netlists of the schematic leaves |
| ngspice | every bench |
| python3 with venv | the wake bench's measurement script and the tests |

Two commands set up and run everything on a fresh machine:

```
make          # netlists, then the wake-up bench at tt, codes 0 and 7, with its figures
make check    # the tests, then signoff run signoff/lo.toml
```

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which is still open: the Python model, the coil Q code, the core's layout, two planted faults and the datasheet are not built yet.

`.ci/run` on a clean clone took 143 s of wall time on 8 cores, against a budget of 30 minutes: the set-up and netlists, the tests (29 s) and the sign-off run. `make review` runs the design review's extra runs outside CI.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high runs the oscillator, low gates the mirror, the tail and the buffer |
| B2, B1, B0 | input | bank code, B2 the most significant; a higher code lowers the frequency |
| IREF | input | 100 uA sunk from the pin; 0.40 V at ss_cold to 1.00 V at ff_hot |
| LOP, LON | output | buffer outputs, 200 fF per side |

## Contents

| Path | Contents |
|---|---|
| ip/lo_core.sch, lo_bias.sch, lo_buffer.sch | xschem leaves, each written by the script beside it (`make schematics`) |
| ip/lo_coil.spice, ip/lo_top.spice | hand-written coil model and top level |
| benches/ | ngspice decks (wake, tune, sleep, bias_op) and the start-up measurement |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | measurement tests, the dead-tail tune case and the planted fault |
| doc/ | design review and design notes |
