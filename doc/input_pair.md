# Input pair

## Design

The cell `input_pair` holds the input device M1 of the LNA and its cascode M2, both sg13_lv_nmos at L = 0.13 um. M1 is the inductively degenerated common-source device of reference thesis 3.5, with its source at the source spiral Ls and its gate fed through Lg and Cex. M2 is the cascode of reference thesis 3.6, whose gate is bypassed to vss and whose drain carries the first-stage load Ld1. The body of both devices is the substrate, tied to vss by the guard ring. The sizes come from `design/lna.toml`, whose comments give the reason for each value.

| Device | Width | Fingers | Length | Drain | Gate | Source |
|---|---|---|---|---|---|---|
| M1 | 40 um | 20 of 2 um | 0.13 um | the node between the devices | gate | source |
| M2 | 20 um | 10 of 2 um | 0.13 um | drain | cascode | the node between the devices |

## Ports

| Port | Layer | Place | Function |
|---|---|---|---|
| gate | Metal2 | left | gate of M1, to Lg and Cex |
| source | Metal2 | bottom | source of M1, to Ls |
| cascode | Metal2 | left | gate of M2, the cascode bias |
| drain | Metal2 | top | drain of M2, to Ld1 and Cc |
| vss | Metal1 | the guard ring | ground and substrate |

## Operating point

The device run `design/device_run.sp` (tt, 27 C, VDS = 0.3 V, ID = 250 uA) gives these figures for each device alone with its source grounded, so the body effect of M2 in the stack is not in them.

| Device | VGS | gm | gm/ID | Cgg | fT | VDSAT |
|---|---|---|---|---|---|---|
| M1 | 0.520 V | 3.70 mS | 14.8 /V | 46.8 fF | 12.6 GHz | 0.152 V |
| M2 | 0.572 V | 3.01 mS | 12.0 /V | 25.1 fF | 19.1 GHz | 0.173 V |

The model's operating-point value `cgg` holds only the intrinsic part, 12.0 fF for M1. The deck adds the overlap parts `cgsol` and `cgdol`, and its `.ac` run of M1, with Cgg taken from the imaginary part of the gate current, gives the same 46.8 fF at 100 MHz and at 2.44 GHz.

## Layout

`python -m grelna.layout.input_pair` draws the cell from the design file with the kit's `nmos` PCells. M1 lies in the lower row and M2 in the upper row, on one centre line. Each row has a one-finger dummy at each end, whose gate, source and drain lie on one Metal1 plate that runs to the guard ring, so that both end fingers of each device see poly on both sides.

The gate fingers of each device join in a contacted GatPoly bar, below the row for M1 and above it for M2. The sources of M1 go down on Metal2 to the source bus, the drains of M2 go up on Metal2 to the drain bus, and the drains of M1 and the sources of M2 meet on a Metal1 bus between the rows. The ports leave over the ring on Metal2, and a closed ptap ring of 0.5 um with one contact row and Metal1 all the way round encloses both rows.

## Results

These figures come from `signoff run signoff/lna.toml` and `make check-rules` in `.ci/run`, on the design file above.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck, density and antenna rules not run |
| lvs | 2 devices and 5 ports match, the four dummies dropped as shorted |
| pex | 23.98 fF and 210 resistors of wiring |
| area | 219.47 um2 for the bounding box with the port stubs, round a ring whose Activ outline measures 14.92 um by 11.70 um |
| guard-ring rule | closed ptap ring round 6 transistor areas, 140 contacts |
