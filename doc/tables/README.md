# Sizing tables

These tables come from ngspice sweeps of the SKY130 models (`libs.tech/combined`) made by `tools/tables.py`. You regenerate them with `make tables`, which takes about a minute on one core. Each CSV starts with a comment line that gives the command that wrote it. Every figure is from the schematic models, with no layout parasitics beyond the drain and source diffusion noted below.

## Device tables

`nfet_01v8_tt.csv`, `nfet_01v8_lvt_tt.csv` and `pfet_01v8_tt.csv` sweep one device of W = 5 um at L = 0.15, 0.5, 1 and 2 um, with VDS = 0.9 V and the bulk tied to the source, over VGS from 0 to 1.8 V in 25 mV steps. For the PMOS, `vgs_v` means VSG and the drain sits 0.9 V below the source. Drain and source have 0.29 um of diffusion (AD = AS = 0.29 W). Points below 1 nA are left out. Pass `--corner ss` or `--corner ff` (repeatable) for the same tables at those corners, which use the corner's temperature.

| Column | Meaning | Unit |
|---|---|---|
| `l_um` | drawn channel length | um |
| `vgs_v` | gate-source voltage (VSG for the PMOS) | V |
| `id_ua` | drain current of the W = 5 um device | uA |
| `gm_id_per_v` | gm / ID | 1/V |
| `id_w_ua_per_um` | current density ID / W | uA/um |
| `gm_gds` | intrinsic gain gm / gds | V/V |
| `ft_ghz` | gm / (2 pi Cgg) | GHz |
| `cgg_w_ff_per_um` | total gate capacitance, intrinsic plus overlaps, per um of width | fF/um |
| `vth_v` | threshold voltage reported by the model at that bias | V |

`gm_id_tt.csv` interpolates each device and length at gm/ID = 5, 8, 10, 12, 15 and 20 on the strong-inversion side of the gm/ID peak, with the same columns plus `device` and `gm_id_target`. A target above the peak that a device reaches (above 0.05 uA/um) is missing from the table.

To size a device, pick gm/ID from the role, read ID/W at that gm/ID and length, and divide the current by it.

## Inverter delay

`fo4_delay.csv` gives the fanout-of-four delay of the kit cell `sky130_fd_sc_hd__inv_2` and of inverters of nfet_01v8 and pfet_01v8 at L = 0.15 um, at tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). Each is measured on the third stage of a chain of four equal inverters in which every output drives four inputs, with the chain fed through 50 ohm from a source with 100 ps edges. The transient uses trap integration with a 1 ps maximum step, and the delays are taken between crossings of half the supply.

| Column | Meaning | Unit |
|---|---|---|
| `corner` | tt, ss or ff | |
| `inverter` | kit cell, or discrete devices | |
| `wn_um`, `wp_um` | total NMOS and PMOS width (inv_2 has two fingers, with pfet_01v8_hvt) | um |
| `rise_ps`, `fall_ps` | delay to the output's rising and falling crossing | ps |
| `mean_ps` | mean of the two | ps |
