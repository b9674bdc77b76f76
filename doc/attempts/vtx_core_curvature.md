# Extractor core curvature

The extractor output is VT = 2 VGS(4K) - VGS(K), where both diodes carry the reference current set by the feedback loop. In the square law the overdrive terms cancel and VT equals the threshold, whose model value is exactly linear in temperature (the reference copy's threshold leaves its best-fit line by less than 0.001 K). The devices run in moderate inversion (the 4K diode's overdrive grows from 38 mV at -40 C to 95 mV at 125 C at tt), so the cancellation is incomplete, and the residue depends on the current at each temperature. The feedback current is GON over the feedback resistor, with GON about equal to V2 in the first sizing, so the current's temperature law is set by the offset generator and by the resistor. This record covers the share of each effect in the output's deviation from its best-fit line and the change of the offset generator that reduces the core's own curvature.

All figures are in kelvin by the fitted slope of that run, from -40 to 125 C in twelve points.

## Shares of the deviation

The core bench and the temperature bench were run on copies of the last committed circuit, with the drawn core extracted from its last committed layout unless noted.

| Share | Figure | Run |
|---|---|---|
| Core alone, no mismatch | 0.677 K (tt), 0.627 K (slow), 0.679 K (fast) | core, extracted |
| Core alone, schematic | 0.641 K (tt), 0.618 K (slow), 0.465 K (fast) | core, schematic |
| Core with mismatch, ten samples at tt | 0.481 to 0.969 K | temp, VT of the extractor |
| Trim found at each temperature, ten samples at tt | 0.412 to 1.014 K | temp, output |
| Trim found at 27 C and held, ten samples at tt | 0.519 to 1.026 K | temp, output |

Mismatch adds up to 0.29 K to the core's own 0.68 K (0.97 K in sample 6, 0.90 K in sample 10). The samples that bend most keep the nominal shape with a larger amplitude, which most likely comes from the ratio of the K and 4K devices (and of the 4K sink against the reference diode). A ratio error leaves a share of the overdrive in VT, and the overdrive is not linear in temperature. The re-trim at each temperature moves each sample by -0.10 to +0.12 K (sample 10, the one that misses, gains 0.115 K). Holding the trim of 27 C removes that staircase but carries the buffer offset's drift into the output, and is no better (1.026 K worst).

The schematic reads lower than the extraction at fast because its error amplifier pair and loads are single w=2 devices, while the layout draws each as two w=1 fingers. The binned models give the w=2 amplifier a systematic offset that grows to +0.49 mV at 125 C at fast, which happens to straighten the hot end. The schematic with the fingers as drawn reads 0.677, 0.627 and 0.679 K, the extracted figures to 0.001 K, so every attempt below draws the amplifier that way.

## The resistor's temperature law

The body of res_high_po is modelled with tc1 = 5.14e-4/K and tc2 = 1.22e-6/K² (reference 30 C), and its contact heads have no temperature coefficient. In a sweep at tt with an ideal resistor in place of the strips (and the amplifier of the schematic, 0.641 K with the strips' law), the same tc1 without tc2 gives 0.40 K, and tc1 = 0 with the kit's tc2 gives 0.33 K. The current must therefore fall more slowly with temperature than the strips let it. Every other resistor of the kit that ngspice models properly has a larger tc1 (unsilicided poly 8.9e-4, diffusion 1.26e-3 to 1.42e-3, n-well 1.48e-3) and would bend the output further. A strip of another width has the same body coefficients, and the heads are under 2 % of a strip. res_xhigh_po loses its coefficient in ngspice. No resistor change was tried for these reasons.

## The offset generator

In Study of CMOS-SOI Integrated Temperature Sensing Circuits for On-Chip Temperature Monitoring (Section 3.1.2, Analysis of Offset Generator), the offset between the extracted voltage and the feedback node is set in subthreshold by the mirror's current gain and the ratio of the offset device to the extracting device, as a few kT/q. Here, with N offset units at the feedback current of twice the reference current, the offset devices run at 8/N of the 4K diode's current density. GON then rises above V2 by the difference of two gate voltages at a density ratio of N/8, which is about n kT/q ln(N/8) in weak inversion and somewhat more in moderate inversion (56 mV at -40 C and 89 mV at 125 C for N = 32 at tt). That part grows with temperature, so the feedback current falls more slowly, as the resistor sweep asks. Section 3.3 (Measurements and Simulations) of the same paper warns that too large an offset at high temperature drives the extracting devices out of saturation, which bounds N. The strips are lengthened to hold the current at 20 C, so the supply current and VT's level stay put. The cost is headroom of the offset devices: GON rises toward PG, which is set by the feedback mirror's gate voltage.

### Attempt 1: sixteen offset units

Sixteen units, twice the first count, run at half the 4K diode's density. The strips are 39.66 um (from 37.5 um) to hold the current.

    signoff sim build/curv_work/core.toml core -D core=vtx_core_o16 --schematic --corner tt --out build/curv_work/a_o16_tt

The same command ran with --corner slow and --corner fast.

| Corner | core.deviation_k | Supply current at -40, 20, 125 C |
|---|---|---|
| tt | 0.470 K | 2.971, 2.755, 2.368 uA |
| slow | 0.435 K | 2.655, 2.480, 2.145 uA |
| fast | 0.462 K | 3.408, 3.147, 2.697 uA |

The bow drops by a third at each corner and meets 0.5 K, with little room for mismatch.

### Attempt 2: thirty-two offset units

Thirty-two units run at a quarter of the 4K diode's density. The strips are 41.67 um.

    signoff sim build/curv_work/core.toml core -D core=vtx_core_o32 --schematic --corner tt --out build/curv_work/a_o32_tt

The same command ran with --corner slow and --corner fast.

| Corner | core.deviation_k | Supply current at -40, 20, 125 C |
|---|---|---|
| tt | 0.296 K | 2.943, 2.755, 2.420 uA |
| slow | 0.323 K | 2.626, 2.477, 2.187 uA |
| fast | 0.280 K | 3.380, 3.151, 2.760 uA |

The remaining deviation is a third-order shape of about 0.3 K, positive at -40 C and 80 C and negative at -10 C and 125 C. This meets the goal of 0.5 K with 0.18 K to spare. More units turn the ends over, as forty units read 0.266, 0.364 and 0.227 K.

### Attempt 3: twenty-four offset units

Twenty-four units, a smaller array for the core scaled by four, run at a third of the 4K diode's density. The strips are 40.85 um.

    signoff sim build/curv_work/core.toml core -D core=vtx_core_o24 --schematic --corner tt --out build/curv_work/a_o24_tt

The same command ran with --corner slow and --corner fast.

| Corner | core.deviation_k | Supply current at -40, 20, 125 C |
|---|---|---|
| tt | 0.365 K | 2.954, 2.755, 2.399 uA |
| slow | 0.336 K | 2.638, 2.478, 2.170 uA |
| fast | 0.352 K | 3.391, 3.149, 2.735 uA |

The bow is about half of the first sizing's at every corner. The temperature bench reads 0.258 to 0.647 K over ten samples at tt, which leaves less room than thirty-two units.

### Comparison

| Offset units | tt | slow | fast | temp.deviation_k, ten samples at tt | Offset device Vds less Vdsat, slow, 1.62 V, -40 C |
|---|---|---|---|---|---|
| 8 (first sizing) | 0.677 K | 0.627 K | 0.679 K | 1.014 K | 79 mV |
| 16 | 0.470 K | 0.435 K | 0.462 K | not run | 66 mV |
| 24 | 0.365 K | 0.336 K | 0.352 K | 0.647 K | 58 mV |
| 32 | 0.296 K | 0.323 K | 0.280 K | 0.547 K | 51 mV |

The temperature bench ran the first sizing extracted and the others as schematics with the amplifier as drawn. Added devices change the mismatch draws, so the samples of two sizings are not the same draws. The thirty-two-unit core is kept. VT keeps its level within 0.5 mV at -40 C and rises by 1.9 to 2.4 mV at 125 C, so the slope goes from -0.895 to -0.879 mV/K at tt. The supply current is unchanged at 20 C and moves by -2 % at -40 C and +5 % at 125 C. At slow, 1.62 V and -40 C the reference mirror keeps its margin (Vsd 263 mV against Vdsat 115 mV), and the offset devices keep a Vds of 97 mV, 4.8 kT/q, against 150 mV before. VT moves by 0.78 mV from 1.62 to 1.98 V at slow and -40 C, as before (0.76 mV). The extractor bench reads the same phase margin (63.4, 69.0 and 61.4 degrees at tt, slow and fast), settling and start-up as the first sizing. The extractor's power-down current at fast rises from 41 to 69 nA through the added offset devices.

With the thirty-two-unit core, the temperature bench at tt reads 0.307 to 0.547 K over ten samples (core with mismatch 0.264 to 0.529 K, trim held at 27 C 0.275 to 0.606 K), and 0.304 K at slow and 0.349 K at fast without mismatch, against 0.512 K and 0.747 K for the first sizing.

## Recipe for the scaled core

The offset generator has eight units for each unit of the stacked 4K diode (thirty-two against four, and 128 against sixteen in the core scaled by four). Each feedback strip is 10/9 of its first length (41.67 um), with the count and arrangement unchanged, so the scaled core's two parallel chains of seven strips keep a quarter of the resistance. The error amplifier's pair and loads are simulated as they are drawn, in w=1 fingers.

A copy of each core scaled by four in this way (every device repeated four times, the amplifier in w=1 fingers, the extractor's output stage and start-up detector repeated four times as well) reads as follows at tt on ten samples of the temperature bench. The core alone without mismatch reads 0.295, 0.324 and 0.278 K at tt, slow and fast with the recipe, and 0.674, 0.625 and 0.676 K without it.

| Scaled core | temp.deviation_k | Core with mismatch | Trim held at 27 C |
|---|---|---|---|
| First sizing | 0.542 to 0.830 K | 0.565 to 0.773 K | 0.582 to 0.816 K |
| Eight offset units for each 4K unit | 0.296 to 0.371 K | 0.272 to 0.410 K | 0.279 to 0.438 K |

The runs were:

    signoff sim build/curv_work/weat.toml temp_fixed4 -D core=vtx_core_o32_x4 --schematic --corner tt --samples 10 -j 1 --out build/curv_work/t4_o32_x4

The larger devices about halve the mismatch share, so the scaled core with the recipe keeps the stretch row of 1 K with more than 0.6 K to spare at tt.
