# Ideal loop study

## 1. Run

This report was written by `tclsh benches/loop_study.tcl` on 2026-12-24 17:51 UTC from the tree 546b524 with changes not yet committed, with ngspice-45. It read build/tresd/srd_lpf1.param and benches/expander_law.tsv, ran 68 decks of tests/cases/ideal_loop.sp with 4 jobs at once, and took 13 s of wall time.

## 2. Loop

The deck tests/cases/ideal_loop.sp holds the loop of architecture section 1.2 in ideal elements. GM2 is a diode-connected replica of the expander's law at node x. GM1 drives the capacitor with gm1 (g_f (v_x - v) + V_os) through a first-order all-pass of its delay and the followers' lag, and the output is the expander's law of the capacitor voltage v. The table below gives the figures taken from tresd's parameter file.

| figure                       | value                         |
|------------------------------|-------------------------------|
| standby current I_SB         | 1 uA                          |
| f'(0) of the square law      | 25.65 uS                      |
| gm1 at tt                    | 14.283 uS                     |
| follower gain g_f at tt      | 0.7742                        |
| capacitor node, MIM and node | 11.375 pF                     |
| GM1 delay                    | 196.17 ns                     |
| followers' lag               | 12.87 ns                      |
| GM2 node capacitance         | 0.30 pF, not written by tresd |
| tresd's cutoff fc_tt         | 200.01 kHz                    |

Each sine has a peak of 4 I_SB at one tenth of the loop's cutoff, 19.964 kHz. It runs 2 periods to settle and 8 periods are measured, at 1000 steps a period, and THD counts harmonics 2 to 9 (benches/thd.tcl). The measured law of benches/expander_law.tsv is interpolated between its rows by cubic Hermite on current and slope, with knots no more than 0.25 mV apart. Past -10 and +10 I_SB it goes on as the square law of the one device left, meeting the end row in current and slope.

## 3. Cutoff

The loop's cutoff is where |I_out/I_in| falls to 1/sqrt(2) of its value at 1 Hz. The table below compares it with tresd's fc_tt, and a row holds within 2 %.

| law         | GM2 node | cutoff (kHz) | DC gain  | against fc_tt | within 2 % |
|-------------|----------|--------------|----------|---------------|------------|
| square      | 0.30 pF  | 199.643      | 1.000000 | -0.185 %      | yes        |
| square      | 0.00 pF  | 199.685      | 1.000000 | -0.164 %      | yes        |
| table at tt | 0.30 pF  | 199.638      | 1.000000 | -0.187 %      | yes        |

## 4. Standby ratio

The expander's law is scaled about its standby point as r f(u / sqrt(r)), with GM2 kept at r = 1. The table below gives the THD of both laws at tt against r. The argument column gives the span of u / sqrt(r) that the table law saw over the measured periods. Where it passes the rows (-0.145 V to 0.348 V at tt), the square-law continuation of section 2 sets the figure. The last column holds the table law against the -30 dB of row thd.

| r     | square law (dB) | table law (dB) | argument (V)    | past the rows | against row thd |
|-------|-----------------|----------------|-----------------|---------------|-----------------|
| 0.001 | -14.5           | -7.0           | -3.083 to 5.486 | yes           | fails           |
| 0.003 | -15.0           | -7.0           | -1.780 to 3.167 | yes           | fails           |
| 0.01  | -16.1           | -7.0           | -0.975 to 1.735 | yes           | fails           |
| 0.03  | -17.9           | -7.1           | -0.563 to 1.002 | yes           | fails           |
| 0.1   | -21.9           | -7.5           | -0.308 to 0.549 | yes           | fails           |
| 0.3   | -30.4           | -11.0          | -0.178 to 0.317 | yes           | fails           |
| 0.5   | -39.1           | -19.8          | -0.138 to 0.245 | no            | fails           |
| 0.53  | -40.6           | -21.1          | -0.134 to 0.238 | no            | fails           |
| 0.8   | -59.4           | -32.3          | -0.109 to 0.194 | no            | passes          |
| 1     | -161.1          | -51.4          | -0.097 to 0.173 | no            | passes          |
| 1.25  | -161.1          | -36.6          | -0.087 to 0.155 | no            | passes          |
| 1.6   | -161.1          | -30.4          | -0.077 to 0.137 | no            | passes          |
| 2     | -161.1          | -27.5          | -0.069 to 0.123 | no            | fails           |
| 3     | -161.1          | -24.6          | -0.056 to 0.100 | no            | fails           |
| 9     | -161.1          | -20.9          | -0.032 to 0.058 | no            | fails           |

## 5. Offset

The table below gives the THD of the table law at each corner against the combined offset V_os of GM1 and the followers, with r = 1. Rows marked in the budget lie within the 5 mV 3-sigma budget of R16 and R18, and the last row gives the worst of them.

| V_os (mV)           | budget | tt (dB)        | slow_hot (dB)  | fast_cold (dB) | slow_cold (dB) | fast_hot (dB)  |
|---------------------|--------|----------------|----------------|----------------|----------------|----------------|
| -10                 | out    | -27.2          | -29.3          | -25.2          | -25.0          | -29.1          |
| -5                  | in     | -33.0          | -34.9          | -31.1          | -31.0          | -34.7          |
| -2                  | in     | -39.9          | -41.5          | -38.2          | -38.1          | -41.4          |
| 0                   | in     | -51.4          | -51.4          | -51.3          | -51.3          | -51.3          |
| 2                   | in     | -43.8          | -46.2          | -41.5          | -41.5          | -46.0          |
| 5                   | in     | -34.9          | -37.1          | -32.8          | -32.7          | -36.9          |
| 10                  | out    | -28.6          | -30.8          | -26.6          | -26.6          | -30.6          |
| worst in the budget |        | -33.0 at -5 mV | -34.9 at -5 mV | -31.1 at -5 mV | -31.0 at -5 mV | -34.7 at -5 mV |

## 6. Misses

No case fails its limit.
