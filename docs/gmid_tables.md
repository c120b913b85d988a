# Sizing tables: gm/ID and FO4 delay

Made by `tools/gmid_tables.py` from `benches/gmid.sp` (tt, 25 C, 1.8 V; DC sweep of |VGS| at |VDS| = vdd/2 = 0.9 V, W = 2 um, one finger, source at the bulk) and `benches/delay.sp` (tt/ss/ff, each corner's temperature: tt 25 C, ss 125 C, ff -40 C). Schematic figures, no wiring but the benches' stated wire estimates. fT = gm/(2 pi Cgg). Whole run 9 s.

## gm/ID (tt)

device, L_um, gm/ID_1/V, VGS_V, ID/W_uA/um, fT_GHz, gm/gds
nfet_01v8, 0.15, 5, 1.014, 81.7, 80.6, 14.3
nfet_01v8, 0.15, 8, 0.896, 39.7, 65.3, 17.3
nfet_01v8, 0.15, 10, 0.845, 25.3, 53.7, 18.7
nfet_01v8, 0.15, 12, 0.802, 15.8, 41.7, 19.8
nfet_01v8, 0.15, 15, 0.743, 7.23, 25.2, 21.2
nfet_01v8, 0.15, 18, 0.684, 2.76, 12.4, 22.8
nfet_01v8, 0.15, 20, 0.641, 1.23, 6.57, 24.1
nfet_01v8, 0.15, peak 24.0, , , , 
nfet_01v8, 0.30, 5, 1.008, 47.5, 21.9, 43
nfet_01v8, 0.30, 8, 0.880, 21.6, 16.5, 59
nfet_01v8, 0.30, 10, 0.830, 13.9, 13.5, 66.2
nfet_01v8, 0.30, 12, 0.791, 9.09, 10.8, 71.6
nfet_01v8, 0.30, 15, 0.742, 4.74, 7.3, 77
nfet_01v8, 0.30, 18, 0.695, 2.19, 4.23, 79.3
nfet_01v8, 0.30, 20, 0.658, 1.08, 2.42, 79
nfet_01v8, 0.30, peak 23.9, , , , 
nfet_01v8, 0.50, 5, 0.995, 31.3, 8.6, 63.8
nfet_01v8, 0.50, 8, 0.860, 13.5, 6.14, 94.9
nfet_01v8, 0.50, 10, 0.808, 8.51, 4.96, 110
nfet_01v8, 0.50, 12, 0.768, 5.52, 3.94, 122
nfet_01v8, 0.50, 15, 0.719, 2.84, 2.64, 135
nfet_01v8, 0.50, 18, 0.672, 1.32, 1.54, 143
nfet_01v8, 0.50, 20, 0.636, 0.665, 0.9, 146
nfet_01v8, 0.50, peak 23.4, , , , 
pfet_01v8, 0.15, 5, 1.038, 22.6, 18.4, 7.57
pfet_01v8, 0.15, 8, 0.877, 8.4, 11.4, 7.91
pfet_01v8, 0.15, 10, 0.810, 4.66, 8.18, 7.95
pfet_01v8, 0.15, 12, 0.753, 2.51, 5.49, 7.96
pfet_01v8, 0.15, 15, 0.638, 0.523, 1.58, 7.96
pfet_01v8, 0.15, peak 15.2, , , , 
pfet_01v8, 0.30, 5, 1.275, 14.9, 6.62, 35.8
pfet_01v8, 0.30, 8, 1.123, 5.81, 4.35, 51.5
pfet_01v8, 0.30, 10, 1.062, 3.39, 3.3, 58.5
pfet_01v8, 0.30, 12, 1.013, 1.98, 2.41, 63.2
pfet_01v8, 0.30, 15, 0.936, 0.7, 1.17, 65.1
pfet_01v8, 0.30, peak 16.4, , , , 
pfet_01v8, 0.50, 5, 1.326, 9.49, 2.6, 63.1
pfet_01v8, 0.50, 8, 1.173, 3.65, 1.7, 95.8
pfet_01v8, 0.50, 10, 1.113, 2.15, 1.3, 112
pfet_01v8, 0.50, 12, 1.066, 1.28, 0.975, 125
pfet_01v8, 0.50, 15, 0.999, 0.521, 0.54, 139
pfet_01v8, 0.50, peak 17.2, , , , 
nfet_01v8_lvt, 0.15, 5, 0.903, 88.1, 95.6, 13
nfet_01v8_lvt, 0.15, 8, 0.801, 47.4, 84.9, 14.2
nfet_01v8_lvt, 0.15, 10, 0.759, 33, 75.1, 14.6
nfet_01v8_lvt, 0.15, 12, 0.726, 23, 64, 14.8
nfet_01v8_lvt, 0.15, 15, 0.682, 12.9, 46, 15
nfet_01v8_lvt, 0.15, 18, 0.637, 6.24, 27.6, 15
nfet_01v8_lvt, 0.15, 20, 0.599, 3.03, 15.4, 14.9
nfet_01v8_lvt, 0.15, peak 23.6, , , , 
nfet_01v8_lvt, 0.30, 5, 0.898, 51, 25.3, 37.5
nfet_01v8_lvt, 0.30, 8, 0.775, 23.8, 19.7, 51.3
nfet_01v8_lvt, 0.30, 10, 0.727, 15.6, 16.5, 57.7
nfet_01v8_lvt, 0.30, 12, 0.690, 10.4, 13.5, 62.3
nfet_01v8_lvt, 0.30, 15, 0.643, 5.59, 9.39, 66.1
nfet_01v8_lvt, 0.30, 18, 0.598, 2.7, 5.67, 66.2
nfet_01v8_lvt, 0.30, 20, 0.565, 1.42, 3.46, 64.2
nfet_01v8_lvt, 0.30, peak 25.2, , , , 
nfet_01v8_lvt, 0.50, 5, 0.882, 33.1, 9.7, 57.7
nfet_01v8_lvt, 0.50, 8, 0.749, 14.4, 7.07, 77.9
nfet_01v8_lvt, 0.50, 10, 0.699, 9.25, 5.81, 86.6
nfet_01v8_lvt, 0.50, 12, 0.660, 6.1, 4.7, 92.3
nfet_01v8_lvt, 0.50, 15, 0.613, 3.24, 3.24, 96.2
nfet_01v8_lvt, 0.50, 18, 0.569, 1.58, 1.97, 94.7
nfet_01v8_lvt, 0.50, 20, 0.537, 0.847, 1.23, 90.7
nfet_01v8_lvt, 0.50, peak 24.6, , , , 

Read a row as: for a wanted gm/ID, the bias VGS, the current per um of width (so W = ID / (ID/W)), the transit frequency and the intrinsic gain. A VGS row is the gate overdrive from the bulk-tied source; a stacked device with body effect needs more.

## FO4 inverter delay

kit = sky130_fd_sc_hd__inv_1 (nfet 0.65 / pfet_hvt 1.0 um); own = nfet_01v8 0.84 / pfet_01v8 1.68 um, L 0.15. Delay = mean of the falling and rising output edges, 50%-50%, stage 3 of a FO4 chain; rise = 20-80% of the kit stage's output.

corner, vdd_V, temp_C, fo4_kit_ps, kit_hl_ps, kit_lh_ps, fo4_own_ps, rise_kit_ps
tt, 1.71, 25, 97.7, 80.2, 115.3, 81.3, 119.8
tt, 1.80, 25, 89.2, 72.0, 106.5, 74.9, 111.1
tt, 1.89, 25, 82.6, 65.5, 99.7, 69.7, 104.6
ss, 1.71, 125, 114.9, 99.1, 130.7, 96.5, 133.1
ss, 1.80, 125, 105.7, 90.4, 121.0, 89.6, 124.4
ss, 1.89, 125, 98.3, 83.3, 113.3, 83.9, 117.7
ff, 1.71, -40, 86.8, 65.7, 107.9, 70.6, 117.0
ff, 1.80, -40, 79.7, 57.9, 101.4, 65.0, 109.1
ff, 1.89, -40, 74.1, 51.4, 96.8, 60.5, 103.4
