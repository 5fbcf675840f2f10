# Robustness of the benches to load and mismatch draws

Every whole-circuit and sampled bench must run to its end for any load of the specification's
1-20 pF range and for any draw of the mismatch samples. Before the step pacer (Design failures
met on the way, the entry on the one cause of "trouble with node clk") a few runs stopped at a
clock edge with "timestep too small". The runs below were made on commit c27c797, whose benches and stimulus are
those of c00a0a3, with the core extracted from its layout (signoff's extraction, fingers merged)
and bias, scnet and clkgen as their schematics with their wire-load estimates.

## Mismatch draws of the cm bench

We ran `signoff sim signoff/integrator.toml cm --corner C --seed S -j 1` at the three corners of
the cm_mismatch row with three seeds that the defaults do not use: 6, 7 and 8 (sample seeds
60001-60030 for seed 6, and so on). Each run is 30 mismatch samples and the nominal sample. The statistic is the row's
(mean and 3 sigma of the 30 samples, sigma with n - 1); the drift is the worst sample's
vcm_drift_mv, which no row judges on the samples.

| corner | seed | runs completed | mean (mV) | sigma (mV) | mean - 3 sigma .. mean + 3 sigma (mV) | worst drift (mV) |
|---|---|---|---|---|---|---|
| tt | 6 | 31 / 31 | 2.93 | 6.11 | -15.4 .. +21.2 | 0.473 |
| tt | 7 | 31 / 31 | 1.70 | 3.84 | -9.8 .. +13.2 | 0.376 |
| tt | 8 | 31 / 31 | 2.62 | 3.89 | -9.1 .. +14.3 | 0.406 |
| ss_cold | 6 | 31 / 31 | 3.38 | 6.04 | -14.7 .. +21.5 | 0.695 |
| ss_cold | 7 | 31 / 31 | 2.06 | 3.75 | -9.2 .. +13.3 | 0.551 |
| ss_cold | 8 | 31 / 31 | 2.97 | 3.83 | -8.5 .. +14.5 | 0.599 |
| ff_hot | 6 | 31 / 31 | 2.32 | 6.30 | -16.6 .. +21.2 | 0.519 |
| ff_hot | 7 | 31 / 31 | 1.10 | 4.05 | -11.1 .. +13.2 | 0.391 |
| ff_hot | 8 | 31 / 31 | 2.09 | 4.07 | -10.1 .. +14.3 | 0.429 |

Every one of the 279 runs completed, and every range is within the specification's limit of
cm_mismatch. Seed 6 draws a wider spread at all three corners (sigma about 6 mV, its worst samples
-13.6 and +14.7 mV), so its ranges come within 3.5 mV of the limit, against about 10 mV for the
other seeds and the default draw.

Before the pacer, seeds 2, 3 and 5 at ss_cold (93 runs on c9ac2f7) also all completed: the stall
of one sample in thirty that was seen with another seed was not found again in three tries. The
deterministic case was the settle deck's copy below.

## Loads of the settle deck

Copies of benches/settle.sp with the next stage (tb_next, both sides) replaced by a capacitor to
ground, run by hand from the deck that `signoff sim` wrote for the corner (ngspice 45, the kit's
models). The copies marked "equal references" also set VREFP = VREFN = 0.6 V and scale the input
to 20 mV steps: that form stopped at 800.42 ns at ff_hot, 85 C, with 1 pF before the pacer.

| corner | temperature | load a side | stimulus | ran to its end | error 100 ns after t0 |
|---|---|---|---|---|---|
| ff_hot | 85 C | 1 pF | settle | yes | 0.0021 % |
| ff_hot | 85 C | 20 pF | settle | yes | 21.2 % |
| ff_hot | -20 C | 1 pF | settle | yes | 0.00056 % |
| ff_hot | -20 C | 20 pF | settle | yes | 16.6 % |
| ss_cold | -20 C | 1 pF | settle | yes | 0.00010 % |
| ss_cold | -20 C | 20 pF | settle | yes | 25.8 % |
| ff_hot | 85 C | 1 pF | equal references | yes | |
| ff_hot | 85 C | 20 pF | equal references | yes | |
| ff_hot | -20 C | 1 pF | equal references | yes | |
| ff_hot | -20 C | 20 pF | equal references | yes | |

The errors are printed by meas/figures.py (settle) on the copies' records and judge nothing: the
settle row holds the next stage's 2 pF. With 20 pF a side the 0.6 V step slews for most of the
100 ns, as the OTA's class-AB peak of about 60 uA a side predicts.

The top bench at ff_hot, which needed a 1 Tohm node shunt (failure 33), now runs without it:
function 0.1751 % (0.1753 % with the shunt). Without the shunt and without the pacer it still
stops at 550.42 ns, as it did then.
