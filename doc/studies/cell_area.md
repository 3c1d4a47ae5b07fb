# Area of the generated devices

The bit cell sopwise_cell is drawn from eight transistors and its taps, each written by Magic's sky130 device generators as one GDS file and then placed and wired by the layout script. This study measures the box that the generators draw for each device alone and compares the sum with the drawn cell and with the 8 um2 stretch row cell_area. It answers *Design review of the column plan*, section "R12. The 8 um2 cell is below the generator floor".

## Set-up

The device files were made by `make gds` in a clean clone of commit aeb99e7 on 2026-12-25, with the sizes of sizes/column16.yaml (pull-down 0.93/0.15 um, pull-up 0.42/0.17 um, access and clamp 0.42/0.15 um). The Magic step calls each generator with one finger, no guard ring and no gate contacts, because the layout script draws the gate contacts itself. The boxes were then measured in the same clone. Runs in clones of commits 91673ab and 42d042e on the same day gave the same figures. To repeat the measurement, build the devices with `make gds` and run this from the project root:

```
$PYTHON_EXE layout/device_boxes.py build/layout/sopwise_cell --placed build/gds/sopwise_cell.gds
```

The script gives two boxes for every device. The whole box covers every layer, wells and implants included. The core box covers diffusion, tap, poly, licon and the li1 pads of the contacts, and leaves out the well and the implants. The sums count two devices of each transistor role and one of each tap. Note that the drawn cell places the p-tap twice and the n-tap once, so the tap sum is one p-tap short of the drawn cell.

## Device boxes

| Device | Count | Whole box (um) | Whole area (um2) | Core box (um) | Core area (um2) |
|---|---|---|---|---|---|
| pull-down nfet 0.93/0.15 | 2 | 0.980 x 1.190 | 1.1662 | 0.730 x 1.190 | 0.8687 |
| pull-up pfet 0.42/0.17 | 2 | 1.110 x 1.040 | 1.1544 | 0.750 x 0.680 | 0.5100 |
| access nfet 0.42/0.15 | 2 | 0.980 x 0.680 | 0.6664 | 0.730 x 0.680 | 0.4964 |
| clamp nfet 0.42/0.15 | 2 | 0.980 x 0.680 | 0.6664 | 0.730 x 0.680 | 0.4964 |
| p-tap | 1 | 0.420 x 0.680 | 0.2856 | 0.170 x 0.430 | 0.0731 |
| n-tap | 1 | 0.680 x 0.420 | 0.2856 | 0.430 x 0.170 | 0.0731 |

Widths are given first. The whole box of an nfet is as wide as its n implant, which extends 0.125 um past the diffusion, and as tall as its gate poly. The whole box of the pfet is its n-well.

| Sum | Whole boxes (um2) | Core boxes (um2) |
|---|---|---|
| eight transistors | 7.3068 | 4.7430 |
| two taps | 0.5712 | 0.1462 |
| all ten devices | 7.8780 | 4.8892 |

## The drawn cell

The drawn cell is 2.400 x 5.235 um, or 12.564 um2, in the signoff stage of the pinned CI run of commit ef8828e (*CI budget*), and `make gds` printed the same size in the clone of commit aeb99e7. The `--placed` option lists the eleven placed device boxes. Counted once where they overlap, they cover 7.9682 um2, so 4.5958 um2 of the cell lies outside every device box. The placed boxes add up to 8.1636 um2, so sharing wells and implants between neighbouring devices saves only 0.1954 um2 (the two pull-up wells overlap each other, and the n-tap reaches into them).

The devices are stacked in one column on each side of the cell. From the bottom edge, the placed boxes leave these bands:

| Band | Height (um) | Contents |
|---|---|---|
| below the clamps | 0.415 | the word-line poly contact with its NPC, and the WL rail on met2 |
| clamps to access devices | 0.010 | |
| access devices to pull-downs | 0.210 | poly spacing between the gate end caps |
| pull-downs to pull-ups | 0.700 | the two p-taps (0.680 tall), the cross-coupling straps and their contacts, and the space from the p-tap to the n-well |
| above the pull-ups | 0.310 | the n-tap, which reaches down into the pull-up wells, and the n-well enclosure above it |

The four device rows take 3.590 um of the 5.235 um height, and these bands take the other 1.645 um across the whole 2.400 um width. Across the cell, the nfet boxes span 0.195 to 2.205 um, and the 0.195 um on each side holds the VSS shield at the cell edge. In the layout script of commit aeb99e7, the width of 2.400 um is set by the met1 tracks (VSS shield, bitline, word-line and VDD via pads, and VCL on the centre line), while the diffusion spacing across the centre line alone would allow 2.390 um.

## Finding

The measurement does not show that 8 um2 is out of reach. The whole boxes of the eight transistors and two taps, each with its own wells and implants, add up to 7.878 um2, which is below 8 um2 before any sharing. Their core boxes add up to 4.889 um2. The measurement does not show that 8 um2 can be reached either, because boxes that each carry their own implant margin cannot be packed edge to edge. The rules between devices (diffusion spacing, n-diffusion and p-tap to n-well spacing, poly spacing) and the gate contacts and straps that the generators leave to the layout script all add area between the boxes. No floor follows from these boxes.

In the drawn cell the rest of the area goes to wiring and spacing, not to the devices. The 4.596 um2 outside every device box (37 % of the cell) is taken by the word-line contact row at the bottom edge, the band between the n and p devices with the p-taps, the cross-coupling straps and the tap-to-well spacing, the n-tap row at the top edge, and the met1 tracks along both side edges. Shared wells and implants recover only 0.195 um2. cell_area therefore stays a stretch target. The drawn cell misses it by 4.564 um2 because of this wiring and spacing, and a denser placement is not ruled out by the generators.

The figures of the earlier correction to R12 (a 0.73 by 1.30 um box for a 0.42/0.15 um nfet, about 9.6 um2 for the eight devices) are not those of the devices that the project draws. The same Magic step was run in the clone of commit aeb99e7 on 2026-12-25 with topc 1 and botc 1 in the device options, which puts a poly contact at each end of every gate, and measured with layout/device_boxes.py. It gave core boxes of 0.730 x 1.300 um and 0.730 x 1.810 um for the two nfets and a whole box of 1.110 x 1.430 um for the pfet, and 12.053 um2 of whole boxes for the eight transistors. The earlier figures therefore count two gate contacts for every device, while the drawn cell has one word-line contact for each clamp and access pair and one strap contact for each inverter.
