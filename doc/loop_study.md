# Ideal loop study

## 1. Run

This report was written by `tclsh benches/loop_study.tcl` on 2026-12-23 09:26 UTC from the tree 9c5dcf0, with ngspice-45. It read build/tresd/srd_lpf1.param and benches/expander_law.tsv, ran 68 decks of tests/cases/ideal_loop.sp with 4 jobs at once, and took 27 s of wall time.

## 2. Loop

The deck tests/cases/ideal_loop.sp holds the loop of architecture section 1.2 in ideal elements. GM2 is a diode-connected replica of the expander's law at node x. GM1 drives the capacitor with gm1 (g_f (v_x - v) + V_os) through one pole, and the output is the expander's law of the capacitor voltage v. The table below gives the figures taken from tresd's parameter file.

| figure                       | value                         |
|------------------------------|-------------------------------|
| standby current I_SB         | 1 uA                          |
| f'(0) of the square law      | 25.53 uS                      |
| gm1 at tt                    | 16.289 uS                     |
| follower gain g_f at tt      | 0.7742                        |
| capacitor node, MIM and node | 10.644 pF                     |
| GM1 delay                    | 48.52 ns                      |
| GM2 node capacitance         | 0.30 pF, not written by tresd |
| tresd's cutoff fc_tt         | 200.01 kHz                    |

Each sine has a peak of 4 I_SB at one tenth of the loop's cutoff, 19.999 kHz. It runs 2 periods to settle and 8 periods are measured, at 1000 steps a period, and THD counts harmonics 2 to 9 (benches/thd.tcl). The measured law of benches/expander_law.tsv is interpolated between its rows by cubic Hermite on current and slope, with knots no more than 0.25 mV apart. Past -10 and +10 I_SB it goes on as the square law of the one device left, meeting the end row in current and slope.

## 3. Cutoff

The loop's cutoff is where |I_out/I_in| falls to 1/sqrt(2) of its value at 1 Hz. The table below compares it with tresd's fc_tt, and a row holds within 2 %.

| law         | GM2 node | cutoff (kHz) | DC gain  | against fc_tt | within 2 % |
|-------------|----------|--------------|----------|---------------|------------|
| square      | 0.30 pF  | 199.988      | 1.000000 | -0.009 %      | yes        |
| square      | 0.00 pF  | 200.032      | 1.000000 | +0.013 %      | yes        |
| table at tt | 0.30 pF  | 199.987      | 1.000000 | -0.009 %      | yes        |

## 4. Standby ratio

The expander's law is scaled about its standby point as r f(u / sqrt(r)), with GM2 kept at r = 1. The table below gives the THD of both laws at tt against r. The argument column gives the span of u / sqrt(r) that the table law saw over the measured periods. Where it passes the rows (-0.147 V to 0.343 V at tt), the square-law continuation of section 2 sets the figure. The last column holds the table law against the -30 dB of row thd.

| r     | square law (dB) | table law (dB) | argument (V)    | past the rows | against row thd |
|-------|-----------------|----------------|-----------------|---------------|-----------------|
| 0.001 | -14.5           | -7.0           | -3.089 to 5.338 | yes           | fails           |
| 0.003 | -15.0           | -7.0           | -1.783 to 3.082 | yes           | fails           |
| 0.01  | -16.1           | -7.0           | -0.977 to 1.688 | yes           | fails           |
| 0.03  | -17.9           | -7.1           | -0.564 to 0.975 | yes           | fails           |
| 0.1   | -21.9           | -7.7           | -0.309 to 0.534 | yes           | fails           |
| 0.3   | -30.4           | -11.5          | -0.178 to 0.308 | yes           | fails           |
| 0.5   | -39.1           | -20.4          | -0.138 to 0.239 | no            | fails           |
| 0.53  | -40.6           | -21.7          | -0.134 to 0.232 | no            | fails           |
| 0.8   | -59.4           | -32.8          | -0.109 to 0.189 | no            | passes          |
| 1     | -166.8          | -52.1          | -0.098 to 0.169 | no            | passes          |
| 1.25  | -166.8          | -37.0          | -0.087 to 0.151 | no            | passes          |
| 1.6   | -166.8          | -30.8          | -0.077 to 0.133 | no            | passes          |
| 2     | -166.8          | -27.9          | -0.069 to 0.119 | no            | fails           |
| 3     | -166.9          | -24.9          | -0.056 to 0.097 | no            | fails           |
| 9     | -166.8          | -21.3          | -0.033 to 0.056 | no            | fails           |

## 5. Offset

The table below gives the THD of the table law at each corner against the combined offset V_os of GM1 and the followers, with r = 1. Rows marked in the budget lie within the 5 mV 3-sigma budget of R16 and R18, and the last row gives the worst of them.

| V_os (mV)           | budget | tt (dB)        | slow_hot (dB)  | fast_cold (dB) | slow_cold (dB) | fast_hot (dB)  |
|---------------------|--------|----------------|----------------|----------------|----------------|----------------|
| -10                 | out    | -27.9          | -29.8          | -25.9          | -25.5          | -29.6          |
| -5                  | in     | -33.6          | -35.4          | -31.8          | -31.4          | -35.3          |
| -2                  | in     | -40.5          | -42.0          | -38.9          | -38.5          | -41.9          |
| 0                   | in     | -52.1          | -52.0          | -52.2          | -51.8          | -52.0          |
| 2                   | in     | -44.5          | -46.7          | -42.3          | -41.9          | -46.5          |
| 5                   | in     | -35.5          | -37.7          | -33.5          | -33.1          | -37.5          |
| 10                  | out    | -29.2          | -31.3          | -27.4          | -27.0          | -31.1          |
| worst in the budget |        | -33.6 at -5 mV | -35.4 at -5 mV | -31.8 at -5 mV | -31.4 at -5 mV | -35.3 at -5 mV |

## 6. Misses

No case fails its limit.
