# nonfire

nonfire sizes, draws and characterises a compact spiking neuron on SKY130 (1.8 V, the sky130_fd_sc_hd rail). The first block is `lif`, a leaky integrate-and-fire neuron whose firing stage is a three-MOS thyristor equivalent. A 4:1 transmission-gate probe multiplexer (`amux4`) follows later.

Sizes live in `designs/lif.sizes.toml`. From them nonfire renders the schematic `cells/lif.spice`, the sign-off benches under `benches/` and the Magic script `layout/lif.tcl` (all committed, each with a line naming its generator). Magic turns the script into `build/gds/lif.gds`.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with sympy, jinja2, numpy, matplotlib (pytest for the tests) | nonfire itself |
| ngspice | every simulation |
| Magic with the sky130A tech files under `$PDK_ROOT` | layout, extraction |
| netgen, KLayout | LVS and DRC inside sign-off |
| `signoff` | the project's sign-off |

`signoff run signoff/lif.toml` is the sign-off of the block. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every unmet figure and every part not built yet.

## Commands

On a fresh machine each of these two commands does all its set-up (it installs the Python package with its test extra first):

```
make signoff     # main job: build the lif netlist, decks and GDS from source and sign them off
make test        # the test command: the same build, pytest, then signoff on lif
```

`.ci/run` calls `make test`, then prints `signoff/pending` and its own run time.

Other commands:

```
nonfire render lif                 # cells/lif.spice and benches/spike.sp from the sizes
nonfire layout lif                 # layout/lif.tcl from the sizes
nonfire spike lif --corner tt      # the spike bench on the schematic at sign-off corners (or all)
make gds                           # build/gds/lif.gds
```

`nonfire spike` prints one row per corner: swing, VTH, cycles from the operating point and from vmem = 0, mean interval, energy per spike, lowest output peak, the detector current before the fold and its smallest discharge peak, and the rS that the corner gave.

## Layout of the repository

| Folder | Contents |
|---|---|
| `nonfire/` | the package: sizes, rendering, corners, benches, measurements, layout writer |
| `templates/` | Jinja2 sources of the cells, benches and layout |
| `designs/` | sizes files |
| `cells/`, `benches/`, `layout/` | generated views, committed |
| `signoff/` | configurations, the locked limits (`*.limits.toml`, never edited) and `pending` |
| `runs/` | short reports, each named by its run id |
| `doc/` | the design-review table |
| `tests/` | pytest; `tests/cases` holds our own inputs, `tests/fixtures` files from elsewhere |
