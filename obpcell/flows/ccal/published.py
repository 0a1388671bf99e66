"""The published gate figures of the single-rail CCAL paper (SOURCE; the paper's own process, its
own LOAD_FF, 2N2P-PCG integrated), Tables II (AND) and IV (XOR), energies in fJ, NED/NSD in %;
Tables III and V (saving of CCAL's Eavg in %). Printed beside our figures for comparison only,
never used as a pass mark. In the paper's text the 125 and 250 kHz columns of Table II are
scattered around the Table III caption; each value here was placed by recomputing its NED from
Emin and Emax (a test does it for every column).
"""
from __future__ import annotations

SOURCE = ("Single-Rail Adiabatic Logic for Energy-Efficient and CPA-Resistant Cryptographic Circuit "
          "in Low-Frequency Medical Devices, Sec. III-B")
LOAD_FF = 10             # the paper's gate load (Sec. III-B), a fact of the paper, not our bench's
FAMILIES = ("CMOS", "2-EE-SPFAL", "2-SPGAL", "CCAL")
METRICS = ("e_min_fj", "e_max_fj", "e_avg_fj", "ned_pct", "nsd_pct")

# gate -> frequency (kHz) -> family -> (Emin, Emax, Eavg, NED %, NSD %)
TABLES: dict[str, dict[int, dict[str, tuple[float, ...]]]] = {
    "AND (Table II)": {
        50: {"CMOS": (0.3745, 38.0678, 9.8487, 99.02, 117.08),
             "2-EE-SPFAL": (11.8596, 12.1081, 12.0227, 2.05, 0.60),
             "2-SPGAL": (9.1762, 9.2971, 9.2425, 1.30, 0.40),
             "CCAL": (4.8398, 5.3530, 4.9780, 9.59, 3.55)},
        100: {"CMOS": (0.1873, 29.8538, 7.6402, 99.37, 118.71),
              "2-EE-SPFAL": (11.7577, 11.9808, 11.8864, 1.86, 0.57),
              "2-SPGAL": (11.1575, 11.3861, 11.2964, 2.01, 0.58),
              "CCAL": (4.5769, 5.1297, 4.7216, 10.78, 4.24)},
        125: {"CMOS": (0.1498, 28.2615, 7.2078, 99.47, 119.18),
              "2-EE-SPFAL": (11.7009, 11.9486, 11.8591, 2.07, 0.59),
              "2-SPGAL": (11.1185, 11.3740, 11.2804, 2.25, 0.67),
              "CCAL": (4.5224, 5.0853, 4.6682, 11.07, 4.42)},
        250: {"CMOS": (0.0749, 25.1593, 6.3756, 99.70, 120.26),
              "2-EE-SPFAL": (11.7677, 12.0363, 11.9351, 2.23, 0.65),
              "2-SPGAL": (11.1600, 11.4598, 11.3488, 2.62, 0.78),
              "CCAL": (4.3702, 4.9547, 4.5316, 11.80, 4.66)},
    },
    "XOR (Table IV)": {
        50: {"CMOS": (0.2459, 32.5163, 16.3697, 99.244, 69.537),
             "2-EE-SPFAL": (11.7161, 11.7165, 11.7163, 0.003, 0.001),
             "2-SPGAL": (11.1072, 11.1077, 11.1075, 0.004, 0.002),
             "CCAL": (5.5896, 5.6366, 5.6114, 0.833, 0.284)},
        100: {"CMOS": (0.1529, 25.9986, 13.0968, 99.412, 69.671),
              "2-EE-SPFAL": (11.5779, 11.5783, 11.5781, 0.004, 0.002),
              "2-SPGAL": (11.0179, 11.0184, 11.0181, 0.004, 0.002),
              "CCAL": (5.3592, 5.3926, 5.3775, 0.619, 0.210)},
        125: {"CMOS": (0.1250, 22.8099, 11.4741, 99.452, 69.752),
              "2-EE-SPFAL": (11.5692, 11.5698, 11.5695, 0.005, 0.003),
              "2-SPGAL": (10.9915, 10.9921, 10.9918, 0.006, 0.003),
              "CCAL": (5.3095, 5.3643, 5.3405, 1.1023, 0.389)},
        250: {"CMOS": (0.0919, 22.7796, 11.4466, 99.597, 69.906),
              "2-EE-SPFAL": (11.6306, 11.6313, 11.6309, 0.006, 0.003),
              "2-SPGAL": (11.0635, 11.0642, 11.0638, 0.007, 0.003),
              "CCAL": (5.2555, 5.2870, 5.2711, 0.595, 0.206)},
    },
}

# CCAL's Eavg saving (%) against each baseline, per frequency (kHz): Tables III (AND) and V (XOR)
SAVINGS: dict[str, dict[str, dict[int, float]]] = {
    "AND (Table III)": {"2-EE-SPFAL": {50: 58.60, 100: 60.28, 125: 60.64, 250: 62.03},
                        "2-SPGAL": {50: 46.14, 100: 58.20, 125: 58.62, 250: 60.07},
                        "CMOS": {50: 49.46, 100: 38.20, 125: 35.23, 250: 28.92}},
    "XOR (Table V)": {"2-EE-SPFAL": {50: 52.11, 100: 53.55, 125: 53.84, 250: 54.68},
                      "2-SPGAL": {50: 49.48, 100: 51.19, 125: 51.41, 250: 52.36},
                      "CMOS": {50: 65.72, 100: 58.94, 125: 53.46, 250: 53.95}},
}
