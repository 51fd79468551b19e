# DC review of on12_inv_1 and three low-voltage cases

These are short DC studies of the on12_inv_1 inverter and three cases from the library review. All runs use the SKY130 models at VPWR = 0.5 V with the nfet_01v8_lvt and pfet_01v8 devices at L = 0.15 um. Every simulated figure below was printed by `benches/review/run.sh`, which runs one ngspice process in a fresh run folder. Widths are in um. Voltages are in mV unless a unit is given.

Note that the default abstol of 1 pA is larger than the leakage currents that set several nodes here. Every deck therefore sets `abstol=1e-20 vntol=1e-10`.

## Corner names in this PDK

In this PDK, `sf` is fast n and slow p, and `fs` is slow n and fast p. This is the opposite of the comment at the top of `sky130.lib.spice`. The parameter files agree with the currents below: `parameters_fet_sf.spice` moves vth0 of nfet_01v8_lvt by -27 mV and vth0 of pfet_01v8 by -37 mV, which makes the pfet slower. The slow-n, fast-p corner is `fs`. The corner names in the tables below are the PDK's own names.

Devices are W = 1, |Vgs| = |Vds| = 0.5 V, at 25C.

| Corner | nfet_01v8_lvt (nA) | pfet_01v8 (nA) |
|---|---|---|
| tt | 139.1 | 46.8 |
| sf | 743.1 | 10.8 |
| fs | 23.3 | 216.8 |
| ss | 33.1 | 17.1 |
| ff | 620.9 | 151.6 |

Command: `bash benches/review/run.sh benches/review/corner_check.sp CORNER TEMP=25` for each corner.

## Inverter sizing (on12_inv_1)

The nfet is fixed at 0.42 and the pfet width is swept. The switching threshold VM is the operating point of an inverter whose input is tied to its output. The same deck also sweeps VIN on a copy of the 0.42 inverter as a check. At tt 25C both methods give 286.676 mV.

| pfet W | VM, tt 25C | VM, ss -40C |
|---|---|---|
| 0.42 | 286.7 | 269.5 |
| 0.64 | 297.2 | 285.1 |
| 0.84 | 298.5 | 282.2 |
| 1.00 | 298.5 | 279.5 |
| 1.26 | 299.4 | 276.7 |

| Corner | In, nfet W = 0.42 (nA) | Ip, pfet W = 1 (nA) | Ip per um / In per um |
|---|---|---|---|
| tt 25C | 47.29 | 46.84 | 0.416 |
| ss -40C | 0.5405 | 0.4047 | 0.315 |

At 0.5 V the nfet_01v8_lvt is weaker in subthreshold than the pfet_01v8, even though its on-current per micron is higher. Because of this, VM is above 250 mV at every pfet width, and it is nearest 250 mV at the minimum width (286.7 mV at tt 25C). At tt 25C the ladder from 0.42 to 0.52 in 5 nm steps rises monotonically from 286.7 to 293.9 mV, and the ladder from 1.3 to 3.3 rises from 299.5 to 307.0 mV. VM reaches 250 mV only by widening the nfet. With the pfet at 0.42, an nfet of 1.605 gives 249.99 mV at tt 25C.

on12_inv_1 uses a pfet of 1.00 all the same, because that width gives equal on-currents at tt 25C (46.84 nA against 47.29 nA), so rise and fall are balanced where the typical Liberty is taken. The cost is 12 mV of VM against the minimum pfet. At ss -40C the pull-up is then 25% weaker than the pull-down.

Note that at ss -40C, VM does not rise monotonically with pfet width. It peaks at 0.64 and then falls, because the pfet current per micron drops for wider devices in these models.

Commands:

- `bash benches/review/run.sh benches/review/inv_sizing.sp tt TEMP=25`
- `bash benches/review/run.sh benches/review/inv_sizing.sp ss TEMP=-40`
- `bash benches/review/run.sh benches/review/vm_ladder.sp tt TEMP=25 GMIN=1e-15 WN=0.42 WP=0.42 DWN=0 DWP=0.005`
- `bash benches/review/run.sh benches/review/vm_ladder.sp tt TEMP=25 GMIN=1e-15 WN=0.42 WP=1.3 DWN=0 DWP=0.1`
- `bash benches/review/run.sh benches/review/vm_ladder.sp tt TEMP=25 GMIN=1e-15 WN=1.57 WP=0.42 DWN=0.005 DWP=0`

## Case 1: GDI mux skew

The GDI stage uses minimum devices. A 1 is passed through the nfet (S = 1, A1 = 1, A0 = 0), so it arrives as a weak 1. A 0 is passed through the pfet (S = 0, A0 = 0, A1 = 1), so it arrives as a weak 0. Margin 0 is VM minus the weak 0, and margin 1 is the weak 1 minus VM. A negative margin means that the restoring inverter resolves the wrong value. All points use gmin = 1e-18.

The skewed restoring inverter has nfet 1.02 and pfet 0.42. This puts its VM at 243.22 mV at ss -40C, which is the midpoint of the ss -40C weak levels (243.19 mV). On the 5 nm grid, 1.025 gives 243.08 mV.

| Corner | Weak 0 | Weak 1 | VM, min | Margin 0 | Margin 1 | VM, skewed | Margin 0 | Margin 1 |
|---|---|---|---|---|---|---|---|---|
| tt 25C | 24.9 | 413.2 | 286.7 | 261.8 | 126.5 | 265.6 | 240.7 | 147.6 |
| ss -40C | 112.4 | 374.0 | 269.5 | 157.1 | 104.5 | 243.2 | 130.8 | 130.7 |
| sf -40C | 156.6 | 460.7 | 138.2 | **-18.5** | 322.5 | 141.8 | **-14.8** | 318.9 |
| fs -40C | 12.0 | 326.9 | 394.3 | 382.3 | **-67.4** | 356.5 | 344.5 | **-29.6** |
| sf 100C | 99.4 | 478.8 | 188.2 | 88.7 | 290.6 | 181.3 | 81.9 | 297.5 |
| fs 100C | 0.1 | 280.5 | 426.2 | 426.1 | **-145.7** | 378.2 | 378.1 | **-97.7** |

The inverter outputs confirm the negative margins. At sf -40C a weak 0 gives 16.3 mV (minimum inverter) and 23.6 mV (skewed) where a 1 is expected. At fs -40C a weak 1 gives 499.2 and 491.7 mV, and at fs 100C it gives 499.6 and 497.7 mV, where a 0 is expected. Skewing to the ss -40C midpoint shrinks the failures but removes none of them. In the mixed corners the threshold and the weak level move in the same direction.

Commands: `bash benches/review/run.sh benches/review/gdi_skew.sp CORNER TEMP=T` for each row. The skew width came from `bash benches/review/run.sh benches/review/vm_ladder.sp ss TEMP=-40 GMIN=1e-18 WN=0.97 WP=0.42 DWN=0.005 DWP=0`.

## Case 2: lowest working supply

The inverter has an nfet of 0.42 and a pfet of 1.00 (on12_inv_1 as drawn) or 0.42. VPWR steps down from 500 mV in 10 mV steps within one process. A supply passes when the DC transfer curve has |gain| > 1 somewhere, VOH > 0.9 VPWR at VIN = 0, and VOL < 0.1 VPWR at VIN = VPWR. No supply below the first failure passed again.

| Corner | Lowest VPWR, pfet 1.00 | Lowest VPWR, pfet 0.42 | First failure, pfet 0.42 |
|---|---|---|---|
| ss -40C | 200 | 200 | 190 mV, VOL 20.1 |
| tt 25C | 170 | 150 | 140 mV, VOL 18.0 |
| ff 100C | 250 | 220 | 210 mV, VOL 21.9 |

VOL sets the limit at all three corners. The hot fast corner is the worst, because there the off pfet leaks the most relative to the on nfet. A search at ss -40C alone would publish 200 mV for on12_inv_1, which fails at ff 100C.

Command: `bash benches/review/run.sh benches/review/lowest_vdd.sp CORNER TEMP=T WP=W` for ss -40, tt 25 and ff 100, with W of 1 and 0.42.

## Case 3: gmin on a floating bus

The bus carries five off nfet_01v8_lvt read ports (gate and source at 0) and two off pull-ups (pfet_01v8_hvt and pfet_01v8, gate and source at 0.5 V), all at 0.42 / 0.15. The crossing level is where the swept pull-up and pull-down currents of a forced copy of the bus are equal. We take this value as the reference, because the floating `.op` level moves by up to 0.3 mV at ss -40C, depending on the tolerances and the order of the gmin steps. The current is the total current into the five pull-down drains at the crossing.

| Corner | gmin | Level, crossing | Level, .op | Pull-down current (fA) |
|---|---|---|---|---|
| ss -40C | 1e-15 | 14.125 | 14.117 | 21.08 |
| ss -40C | 1e-18 | 13.333 | 13.396 | 20.11 |
| ss -40C | 1e-19 | 13.332 | 13.387 | 20.11 |
| tt 25C | 1e-15 | 468.321 | 468.335 | 1147.2 |
| tt 25C | 1e-18 | 468.424 | 468.438 | 1144.9 |
| tt 25C | 1e-19 | 468.424 | 468.438 | 1144.9 |

Compared with 1e-18, gmin = 1e-15 raises the ss -40C level by 0.79 mV and the current by 4.8%. At tt 25C the changes are -0.10 mV and +0.19%. Both stay under the 1 mV and 5% limits, although the ss -40C figures are close to them. The 1e-19 results agree with 1e-18: at ss -40C they differ by 0.8 uV and 0.004%, and at tt 25C they are identical to the digits shown. The bus settles near ground at ss -40C and near VPWR at tt 25C.

Command: `bash benches/review/run.sh benches/review/gmin_bus.sp CORNER TEMP=T` for ss -40 and tt 25.
