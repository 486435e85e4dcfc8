# Robgyra

Robgyra is a trimmable sine local oscillator for 10 to 30 MHz on SKY130 at 1.8 V, and the gm/ID sizing tool that sizes it. The oscillator is a Colpitts VCO whose inductor is a floating OTA-C gyrator (four matched CMOS OTAs and a MIM capacitor), with amplitude limiting and a 5-bit bias-current trim DAC. The frequency is set by the current into the `itune` pin and trimmed once per die at 27 C.

The OTA, the gyrator and the sizing tool are built, and the core (gyrator, amplifier and tank) is tested as a whole oscillator on the schematic. The amplifier, limiter, trim DAC, bias block and the top cell follow. What is not met or not built yet is listed in signoff/pending.

## What you need

| tool | used for |
|---|---|
| ngspice | every simulation, with the SKY130 models under `$PDK_ROOT/sky130A` |
| xschem | schematics and their netlists |
| Magic | device cells from the PDK's generators |
| KLayout (the Python module `klayout`) | placing and wiring the block layouts |
| netgen | LVS, called by `signoff` |
| `signoff` | the project's sign-off command (drc, lvs, extraction and the specification benches) |
| Python 3.11 with numpy, scipy, jinja2, klayout and pytest | the `robgyra` package, bench post-processing and tests |

`PDK_ROOT` must point to the folder that holds `sky130A`.

## Building and testing

On a fresh machine the two commands are all you type:

    make vco     # sweeps the gm/ID tables, sizes the core, and builds every netlist, layout and testbench deck
    make test    # builds, runs the tests and `signoff run signoff/vco.toml`, then prints signoff/pending

Both create the virtual environment .venv on their first run (python3 -m venv, then pip install of the project with numpy, scipy, jinja2, klayout and pytest) and run every Python step from it, so you do not need to activate it. To run the tool or a single test by hand, put .venv/bin first on your path.

`make vco` sweeps the gm/ID tables into build/gmid (about a minute on 2 cores), runs the sizing tool on design/vco.toml, which writes design/sizing.toml and build/sizing/report.md, and then writes netlist/, build/devices/, build/gds/ and build/benches/ from the sizing file. `make test` builds first, so it also works on a clean tree. The CI script .ci/run does the same from an empty home folder, installs what is missing, and fails when the sizing it writes differs from the committed design/sizing.toml.

The sizing tool is described in doc/sizing.rst. Its commands are `robgyra gmid`, `robgyra size design/vco.toml` and `robgyra predict --corner NAME --itune AMPS --code N`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and the block is not finished.

## Repository

| path | contents |
|---|---|
| robgyra/ | the sizing tool, the netlist and deck generators and the measurement code that benches call |
| design/ | vco.toml, the sizing target, and sizing.toml, the tool's output that every view is built from |
| xschem/ | schematics and symbols |
| benches/ | ngspice testbench templates |
| layout/ | Magic Tcl for the device cells and klayout.db scripts for the block layouts |
| signoff/ | vco.toml, the locked specification vco.limits.toml and the pending list |
| doc/ | the OTA and gyrator design notes, the sizing tool's guide and the design review table |
| tests/ | pytest tests, own test inputs in tests/cases |

## Blocks

The gyrator is described in doc/gyrator.rst, with its testbench gyrator_ac (inductance and Q at the IY that tunes 10, 20 and 30 MHz). The OTA is described in doc/ota.rst, with its ports, operating point and how its sizes were chosen. Its testbenches are `ota_dc` (Gm linearity against IY and the input range) and `ota_ac` (Gm, phase, output resistance and capacitances at three IY values).

The core (gyrator, amplifier a1, C1, C2 and the split load R) is run as a whole oscillator on the schematic by tests/test_oscillator.py, with kit passives, ideal bias in the testbench and a 50 mV kick on `b`, at every corner at 20 MHz and at both ends of the tuning sweep. There is no limiter yet, so the test judges the start and the growth rate, not the settled amplitude.
