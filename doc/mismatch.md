# Mismatch and the output error

The output error rows, error_high and error_low, hold the mean and 3 sigma of 30 mismatch samples at tt, slow and fast. Thirty samples leave the 3-sigma ends to the draw: a new device ahead of the amplifier in the netlist gives every later device a new draw, and once that moved the 3-sigma error from -0.43%..+0.36% to -0.75%..+0.54% with the amplifier and divider unchanged. `make mismatch` runs the same bench with 200 samples, and the accuracy figures and the amplifier's offset in the README come from it.

## How a sample is drawn

- Each sample is one ngspice run with its own fixed seed and the kit's mismatch libraries at the corner (mos_ss_mismatch, res_wcs_mismatch and the like).
- For each device instance the kit draws a threshold shift and a mobility factor whose sigmas fall with the square root of the instance's area (m times w times l), and a width and a length with a fixed sigma of 3 nm, which does not fall with area.
- The regulator's benches simulate the amplifier from its extracted layout, in which each finger is an instance of its own. The other blocks are schematics, in which a device of many fingers is one instance.
- Draws follow the order of the netlist, so a device added to a block ahead of the amplifier moves the amplifier's draw.

## What runs

`make mismatch` draws the amplifier and runs:

```
signoff sim signoff/touna.toml dcerr --corner tt,slow,fast --samples 200 -j $(JOBS) --out build/mismatch/extracted
signoff sim signoff/touna.toml dcerr --corner tt --samples 200 --schematic -j $(JOBS) --out build/mismatch/schematic
```

JOBS defaults to the machine's core count. The error bench solves the operating point at 100 uA and the corner's supply, prints there the amplifier's offset (FB less SS), the divider's term (VOUT over twice FB, less one) and HANDOVER's drop (SS less VREF), and then sweeps VIN from 2.7 V to 3.6 V and the load from 100 uA to 10 mA. signoff prints each figure's range and sigma over the samples of a corner, and the rows' 3-sigma ends. The target fails when either command fails.

## Results

The figures below come from one run of `make mismatch` on commit b9689b8, with every other block a schematic: 800 runs, none lost, 5 min 40 s at JOBS=8 on this machine's 8 cores.

| figure | tt | slow | fast | tt, amplifier's schematic |
|---|---|---|---|---|
| output error, mean and 3 sigma, over line and load | -0.67% to +0.55% | -0.69% to +0.52% | -0.61% to +0.61% | -1.19% to +0.85% |
| amplifier offset at the input, sigma | 0.79 mV | 0.74 mV | 0.83 mV | 1.79 mV |
| amplifier offset, range of 200 samples | -2.40 to +2.10 mV | -2.21 to +2.07 mV | -2.27 to +2.44 mV | -5.82 to +3.54 mV |
| divider's term on VOUT, sigma | 0.123% | 0.123% | 0.123% | 0.120% |
| HANDOVER's drop, range | -0.13 nV | -0.12 nV | -8.1 nV to +0.5 nV | -0.03 nV |
| VOUT at the operating point, range | 1.1930 to 1.2077 V | 1.1936 to 1.2076 V | 1.1932 to 1.2084 V | 1.1872 to 1.2087 V |
| EAO above 0.8 V, least | 255 mV | 55 mV | 507 mV | 254 mV |
| EAO below VIN - 0.9 V, least | 368 mV | 602 mV | 49 mV | 373 mV |

- The amplifier's offset is 0.74 mV to 0.83 mV at 1 sigma on the extracted layout, 2.2 mV to 2.5 mV or 0.37% to 0.41% of the output at 3 sigma. The divider adds 0.37% at 3 sigma, and HANDOVER nothing.
- The divider's term is the same at every corner because the resistors' mismatch draw does not depend on the transistors' corner, and each seed draws in the same order.
- The EAO window is tightest at its floor at slow, 55 mV, and at its ceiling at fast, 49 mV.
- The first run of this target, on commit 54cea49 with the earlier level shifter, lost slow sample 94 on its operating point (design failures, "Error bench lost a mismatch sample to the shifters' weak latch") and gave 0.83 mV to 0.90 mV of offset sigma and -0.68% to +0.55% of error; the shifters' new devices moved the draw.

## Schematic against extracted amplifier

With the amplifier's schematic, the offset's sigma is 1.79 mV, 2.3 times the extracted 0.79 mV at tt, and the error's 3-sigma span widens from 1.22% to 2.04%.

- The threshold and mobility draws shrink with area, so they give the same spread whether a device of 16 fingers is one instance or sixteen.
- The width and length draws do not shrink. In the schematic each device draws one length and one width for all its fingers; extracted, each finger draws its own, and the fingers of a device average them.
- We expect the length draw of the input pair (l = 0.5u, near the shortest hv device, 4 and 16 fingers a side) to carry most of the difference, but we have not split the spread by parameter; the mechanism is read from the kit's mismatch library.
- The extracted figure is the design's; the schematic figure is what any block that is still a schematic carries into the error. Every other block, including the divider, is still a schematic in both runs.
