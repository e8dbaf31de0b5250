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

The figures below come from one run of `make mismatch` on commit 2df6584, with every other block a schematic: 800 runs, none lost, 6 min 30 s at JOBS=7 on this machine's 8 cores.

| figure | tt | slow | fast | tt, amplifier's schematic |
|---|---|---|---|---|
| output error, mean and 3 sigma, over line and load | -0.60% to +0.52% | -0.63% to +0.49% | -0.55% to +0.59% | -1.03% to +0.95% |
| amplifier offset at the input, sigma | 0.86 mV | 0.81 mV | 0.90 mV | 1.81 mV |
| amplifier offset, range of 200 samples | -2.94 to +1.69 mV | -2.69 to +1.71 mV | -2.82 to +2.00 mV | -6.07 to +3.90 mV |
| divider's term on VOUT, sigma | 0.104% | 0.104% | 0.104% | 0.111% |
| HANDOVER's drop, range | -0.12 nV | -0.12 nV | -6.8 nV to +0.6 nV | -0.03 nV |
| VOUT at the operating point, range | 1.1944 to 1.2049 V | 1.1949 to 1.2048 V | 1.1947 to 1.2056 V | 1.1895 to 1.2098 V |
| EAO above 0.8 V, least | 255 mV | 54 mV | 507 mV | 253 mV |
| EAO below VIN - 0.9 V, least | 369 mV | 603 mV | 49 mV | 372 mV |

- The amplifier's offset is 0.81 mV to 0.90 mV at 1 sigma on the extracted layout, 2.4 mV to 2.7 mV or 0.41% to 0.45% of the output at 3 sigma. The divider adds 0.31% at 3 sigma, and HANDOVER nothing.
- The divider's term is the same at every corner because the resistors' mismatch draw does not depend on the transistors' corner, and each seed draws in the same order.
- The EAO window is tightest at its floor at slow, 54 mV, and at its ceiling at fast, 49 mV.

## Schematic against extracted amplifier

With the amplifier's schematic, the offset's sigma is 1.81 mV, 2.1 times the extracted 0.86 mV at tt, and the error's 3-sigma span widens from 1.13% to 1.98%.

- The threshold and mobility draws shrink with area, so they give the same spread whether a device of 16 fingers is one instance or sixteen.
- The width and length draws do not shrink. In the schematic each device draws one length and one width for all its fingers; extracted, each finger draws its own, and the fingers of a device average them.
- We expect the length draw of the input pair (l = 0.5u, near the shortest hv device, 4 and 16 fingers a side) to carry most of the difference, but we have not split the spread by parameter; the mechanism is read from the kit's mismatch library.
- The extracted figure is the design's; the schematic figure is what any block that is still a schematic carries into the error. Every other block, including the divider, is still a schematic in both runs.
