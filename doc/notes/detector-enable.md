# Detector enable, wake and offset over temperature

The detector now has an enable. With en low its half-supply reference draws no current and the comparator rests in a fixed state. When en rises, a charge share puts ref at half supply within a few nanoseconds, so the wake does not wait for the divider's own time constant. The same change moved the centring of the aperture to a device that tracks the StrongARM over temperature and made the latch regenerate at ss cold.

| Port | Direction | Function |
|---|---|---|
| clk | in | det0, the StrongARM's clock |
| data | in | det360, through the data inverter |
| en | in | rx_en in the core, high while the receiver runs |
| early | out | decision, held by the SR latch |
| vdd, vss | supply | |

## Reference and enable

The divider is two 250 µm lengths of res_high_po_0p35 with an nfet switch under the bottom half, which adds about 0.4 kΩ to 250 kΩ. ref is decoupled by xc_ref (10 by 10 µm MIM). A second MIM, xc_share, joins ref through a low-threshold nfet while en is high, so in operation ref sees both.

With en low:

- the bottom switch is open, so the divider carries no current,
- a pfet holds ref at vdd and an nfet holds the share capacitor at ground,
- the StrongARM has its clock parked low by the gate, so it stays in reset and the SR latch keeps its last decision. If a clock did arrive, ref at the supply would make every decision "early".

When en rises, both holds let go at once and the share switch closes two inverter delays later, so no current flows from vdd to ground through them. The two capacitors then share charge and settle near half supply. xc_share is 10 by 10.6 µm so that it roughly matches xc_ref plus the gates on ref (the input pair, the base device and the data path's series device). The divider corrects the rest with a time constant of about 50 ns.

On entry the share hold turns on one inverter delay before the share switch opens, which briefly passes current from vdd to ground through the ref hold, the switch and the share hold. The charge is negligible, and it flows once per standby.

The core drives en from rx_en. The gate's sequencer raises rx_en on the fall of standby and drops it with the receiver on entry, after the line has drained and the divider has been reset, so the detector sees no clock while en changes.

## Wake and standby current

Measured on the detector alone with clk and data held low, en rising in 50 ps through 1 kΩ (run `det3_wake`, schematic, commit dc50e64, `detector_offset.wake`). Settling runs from en crossing half supply to ref staying within 10 mV of its value 800 ns later.

| Corner | Settling | Standby current, en low | Current, en high |
|---|---|---|---|
| tt | 2.2 ns | 0.001 µA | 3.60 µA |
| ss (1.71 V, 125 °C, high passives) | 4.2 ns | 0.021 µA | 2.96 µA |
| ff (1.89 V, -40 °C, low passives) | 1.2 ns | 0.0002 µA | 4.43 µA |
| ss, 1.71 V, -40 °C | 5.1 ns | 0.00004 µA | 3.65 µA |
| ff, 1.71 V, 125 °C | 1.9 ns | 0.41 µA | 3.53 µA |

With xc_ref alone, ref would start from the supply and need about 4.5 time constants of 27 ns to come within 10 mV, about 120 ns or 12 divided cycles at 800 MHz. The first try left both capacitors at 10 by 10 µm and landed 22 mV high at tt, which took 52 ns to settle.

The wake deck sets `.nodeset v(early)=0`. Without it the operating point found the SR latch at its balance point, which drew about 20 µA that a parked latch never draws.

The blocks bench runs the same measurement at its corner and prints detector_wake_ns and detector_standby_ua. The model takes the corner's settling as the reference's wait (model/loop.py, `wake_ps`): the standby pin's fall raises rx_en and en together, so the wake is the longer of the gate's five receiver cycles and the settling counted in whole divided cycles. At every corner above the settling is one divided cycle, 10 ns at 800 MHz and 20 ns at 400 MHz.

## Offset

Offsets are from the tap nodes through the loaded det buffers, as the blocks bench reads them (run `det3_offset`, schematic, commit dc50e64, detector and tap loads alone, resolution 0.25 ps). Positive means tap360 must arrive late to read as not early. Release 0.3's figures are from run `det3_base` on commit 5c35914 with the same bench.

| Corner | Release 0.3 | Now |
|---|---|---|
| tt | -0.13 ps | -0.13 ps |
| ss | +0.36 ps | +2.38 ps |
| ff | -1.48 ps | -2.01 ps |
| ss, 1.71 V, -40 °C | +6.67 ps | +0.63 ps |
| ff, 1.71 V, 125 °C | -4.16 ps | -0.63 ps |

The two crossings use the kit's ss and ff sections with nominal passives. Every reading is within 4 ps, and the widest difference is 4.4 ps between ss and ff. How the centring was found is in doc/notes/detector-offset-temperature.md.

## History band

The row detector_history allows 0.25 ps. After the bench's skew fix and the latch change (doc/notes/detector-cold-memory.md) it reads 0 ps at tt and ss and 0.125 ps at ss with 1.71 V and -40 °C (run `det3_history`). Release 0.3's detector reads 0.626 ps at ss cold with the fixed bench.

## Mismatch samples

The blocks bench draws eight fixed-seed samples (seeds 1 to 8) from the kit's tt_mm section at the typical corner and ramps each around the nominal offset. Each sample includes the det0 and det360 buffers of the two tap loads. It prints the largest magnitude as detector_offset_mc_ps and the standard deviation as detector_offset_mc_sigma_ps. Run `det3_mc` (same netlist, detector alone):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Offset (ps) | -0.11 | -3.15 | +2.73 | -3.34 | -3.64 | +0.42 | +0.60 | -5.56 |

The worst is 5.56 ps (seed 8) and the standard deviation 2.81 ps, with a mean of -1.51 ps. The eight samples cost 1.7 CPU minutes.

## Static phase error at the crossings

The estimate is the crossing's offset plus half a fine step (2.8 ps at 800 MHz) plus three standard deviations of eight samples drawn at the crossing from the kit's ss_mm or ff_mm section. `make detector-crossings` records it (run `det3_crossings`):

| Figure | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C |
|---|---|---|
| detector_offset_ps | +0.63 | -0.63 |
| detector_history_band_ps | 0.125 | 0 |
| detector_wake_ns | 5.06 | 1.92 |
| detector_standby_ua | 0.00004 | 0.41 |
| worst of 8 samples | 6.71 ps (seed 8) | 5.62 ps (seed 8) |
| standard deviation of 8 samples | 4.87 ps | 2.59 ps |
| static phase error estimate | 18.0 ps | 11.2 ps |
| CPU minutes | 2.4 | 2.9 |

The estimate misses the specification's 15 ps at ss cold. Most of the sample spread comes from the det0 and det360 buffers, which the samples include: at tt the eight samples spread by 2.81 ps, while release 0.3 measured 3.3 ps rms between two det buffers alone. The architecture budgets 2 ps rms for that pair once the det buffer is widened. With 2 ps rms for the buffers and nothing for the detector, ss cold would read 0.63 + 2.8 + 6 = 9.4 ps, so the detector's own share is still open until the samples are drawn again on the widened tap load. The samples at the crossings were drawn from the kit's ss_mm and ff_mm sections with the crossing's temperature and supply.

## Blocks bench

The blocks bench ran once at tt and once at ss on commit dc50e64 (runs `det3_blocks_tt` and `det3_blocks_ss`, schematic, `signoff sim`). Its detector figures repeat the runs above.

| Figure | tt | ss |
|---|---|---|
| detector_offset_ps | -0.13 | +2.38 |
| detector_offset_mc_ps (8 samples) | 5.56 | not run (tt only) |
| detector_offset_mc_sigma_ps | 2.81 | not run |
| detector_history_band_ps | 0 | 0 |
| detector_wake_ns | 2.21 | 4.17 |
| detector_standby_ua | 0.0011 | 0.021 |
| cold_lock_cycles (model) | 32 | 30 |
| relock_cycles (model) | 8 | 1 |
| logic_failures (model) | 0 | 0 |
| CPU minutes, whole bench | 29.9 | 25.6 |
| CPU minutes, mismatch samples | 1.57 | |

The two line sweeps took 24.6 and 23.0 CPU minutes of these on a machine shared with other runs. The rest of the bench (detector, harmonic check, model and logic cases) took 5.3 CPU minutes at tt, with the samples, and 2.6 at ss.

## Runs

- `det3_base`: release 0.3's detector (commit 5c35914, an unused en port added to its port list) in the offset and history benches with the fixed skew measure.
- `det3_trials`: trial netlists for the centring and the cold memory, offset and history benches, detector and tap loads alone.
- `det3_offset`, `det3_history`, `det3_wake`, `det3_mc`: the final detector (commit dc50e64), same benches.
- `det3_pins`: sizing/pin_charge.py on the data pin and the det90 dummy at tt, ss and ff.
- `det3_blocks_tt`, `det3_blocks_ss`: the blocks bench through signoff.
- `det3_crossings`: `make detector-crossings`.

All runs are on the schematic.
