# Menwil

Menwil compiles multi-channel Wilkinson (single-slope) ADCs on SKY130 for gaseous-detector
front ends. One configuration gives the bits, the count clock, the input range, the supply, the
event rate and the channel counts. From it the compiler writes SPICE netlists from jinja2
templates and draws the leaf layouts with Magic's device generators.

The first product is `adc10`: 10 bits over 0.2 to 1.0 V, a 160 MHz Gray count, 1.8 V, 60 kHz
per channel, in arrays of 4, 8 and 16 channels. This release holds its first cell,
`adc10_front`: the hold capacitor with its bottom-plate switches and the auto-zeroed
comparator. Everything else of the specification is listed in `signoff/pending`.

## Set-up

```sh
make        # builds every netlist and layout of adc10 from source, into build/
make test   # pytest, then the whole sign-off: signoff run signoff/adc10.toml
```

CI runs `.ci/run`, which installs the Python packages, calls `make test`, prints the wall time
of each bench and the open items, and fails on a sign-off verdict of FAIL or ERROR.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the machine's sign-off command; only SIGNOFF PASS is signed off |
| ngspice 45 | benches and the project's own kit runs |
| Magic 8.3 | layout from the kit's device generators, extraction inside `signoff` |
| netgen | LVS inside `signoff` |
| KLayout 0.30 | the kit's DRC deck inside `signoff`; tiling later |

The kit is sky130A under `$PDK_ROOT`. Python 3.11 with numpy, scipy, sympy, jinja2, klayout and
pytest, all installed from PyPI by `pip install -e ".[test]"`.

## Commands

```sh
python3 -m menwil netlist configs/adc10.toml   # build/spice/adc10_front.spice, adc10_params.spice
python3 -m menwil layout configs/adc10.toml    # build/gds/adc10_front.gds
signoff sim signoff/adc10.toml noise --schematic --corner tt   # one bench while designing
```

## Folders

| Folder | Contents |
|---|---|
| `src/menwil/` | the package: configuration, netlist, layout, analysis, own ngspice runs |
| `src/menwil/templates/` | SPICE and Magic templates |
| `configs/` | one TOML file per product |
| `benches/` | ngspice decks and bench scripts of the sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest; `tests/cases` holds inputs written here, `tests/faults` fault patches |
| `doc/` | design notes and the design review |
