Crossing runs
=============

Made by ``make crossings`` (``python3 benches/crossings.py``) on 2026-12-25: one
``signoff sim`` of each bench at each crossing corner of ``benches/crossings.toml``,
outside CI, on the netlist that the sign-off configuration names (the extraction when
its layout key is set; signoff then says 'met' rather than 'met on the schematic').
Each entry is what signoff said of a row, or the figures a bench printed where no row
is held at that corner. This file is generated.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Bench (blocks)
     - Corner
     - Row
     - Result
   * - supply (bias, whole circuit at rest)
     - sf
     - supply_current
     - met: 39.9764 uA (at most 50) at sf
   * - supply (bias, whole circuit at rest)
     - fs
     - supply_current
     - met: 40.1874 uA (at most 50) at fs
   * - supply (bias, whole circuit at rest)
     - ff_hot_3v0
     - supply_current
     - met: 39.3507 uA (at most 50) at ff_hot_3v0
   * - supply (bias, whole circuit at rest)
     - ss_cold_3v6
     - supply_current
     - met: 41.2948 uA (at most 50) at ss_cold_3v6
   * - supply (bias, whole circuit at rest)
     - ss_hot_passives_bcs
     - supply_current
     - met: 38.6768 uA (at most 50) at ss_hot_passives_bcs
   * - supply (bias, whole circuit at rest)
     - ff_cold_passives_wcs
     - supply_current
     - met: 42.3366 uA (at most 50) at ff_cold_passives_wcs
   * - startup (summing start-up, trim DAC power-up)
     - sf
     - startup
     - met: 12.26 us (at most 50) at sf ramp_s=1e-05; 2 values from 0 to 12.26
   * - startup (summing start-up, trim DAC power-up)
     - fs
     - startup
     - met: 11.81 us (at most 50) at fs ramp_s=1e-05; 2 values from 0 to 11.81
   * - startup (summing start-up, trim DAC power-up)
     - ff_hot_3v0
     - startup
     - met: 15.01 us (at most 50) at ff_hot_3v0 ramp_s=1e-05; 2 values from 0 to 15.01
   * - startup (summing start-up, trim DAC power-up)
     - ss_cold_3v6
     - startup
     - met: 10.21 us (at most 50) at ss_cold_3v6 ramp_s=1e-05; 2 values from 0 to 10.21
   * - startup (summing start-up, trim DAC power-up)
     - ss_hot_passives_bcs
     - startup
     - met: 16.52 us (at most 50) at ss_hot_passives_bcs ramp_s=1e-05; 2 values from 0 to 16.52
   * - startup (summing start-up, trim DAC power-up)
     - ff_cold_passives_wcs
     - startup
     - met: 9.11 us (at most 50) at ff_cold_passives_wcs ramp_s=1e-05; 2 values from 0 to 9.11
   * - brownout (input current switches)
     - sf
     - brownout_release
     - met: 2.655 V (at most 2.8) at sf
   * - brownout (input current switches)
     - fs
     - brownout_release
     - met: 2.599 V (at most 2.8) at fs
   * - brownout (input current switches)
     - ff_hot_3v0
     - brownout_release
     - met: 2.498 V (at most 2.8) at ff_hot_3v0
   * - brownout (input current switches)
     - ss_cold_3v6
     - brownout_release
     - met: 2.714 V (at most 2.8) at ss_cold_3v6
   * - brownout (input current switches)
     - ss_hot_passives_bcs
     - brownout_release
     - met: 2.726 V (at most 2.8) at ss_hot_passives_bcs
   * - brownout (input current switches)
     - ff_cold_passives_wcs
     - brownout_release
     - met: 2.485 V (at most 2.8) at ff_cold_passives_wcs
   * - follow (input stage handover)
     - sf
     - follow_typical
     - met: 0.1774 mV (at most 2) at sf
   * - follow (input stage handover)
     - sf
     - follow
     - met: 0.1774 mV (at most 5) at sf
   * - follow (input stage handover)
     - fs
     - follow_typical
     - met: 0.2182 mV (at most 2) at fs
   * - follow (input stage handover)
     - fs
     - follow
     - met: 0.2182 mV (at most 5) at fs
   * - follow (input stage handover)
     - ff_hot_3v0
     - follow_typical
     - met: 0.3648 mV (at most 2) at ff_hot_3v0
   * - follow (input stage handover)
     - ff_hot_3v0
     - follow
     - met: 0.3648 mV (at most 5) at ff_hot_3v0
   * - follow (input stage handover)
     - ss_cold_3v6
     - follow_typical
     - met: 0.1131 mV (at most 2) at ss_cold_3v6
   * - follow (input stage handover)
     - ss_cold_3v6
     - follow
     - met: 0.1131 mV (at most 5) at ss_cold_3v6
   * - follow (input stage handover)
     - ss_hot_passives_bcs
     - follow_typical
     - met: 0.2336 mV (at most 2) at ss_hot_passives_bcs
   * - follow (input stage handover)
     - ss_hot_passives_bcs
     - follow
     - met: 0.2336 mV (at most 5) at ss_hot_passives_bcs
   * - follow (input stage handover)
     - ff_cold_passives_wcs
     - follow_typical
     - met: 0.1522 mV (at most 2) at ff_cold_passives_wcs
   * - follow (input stage handover)
     - ff_cold_passives_wcs
     - follow
     - met: 0.1522 mV (at most 5) at ff_cold_passives_wcs
   * - settle (summing and output slewing)
     - sf
     - settling
     - met: 1.273 us (at most 8) at sf
   * - settle (summing and output slewing)
     - fs
     - settling
     - met: 1.262 us (at most 8) at fs
   * - settle (summing and output slewing)
     - ff_hot_3v0
     - settling
     - met: 1.196 us (at most 8) at ff_hot_3v0
   * - settle (summing and output slewing)
     - ss_cold_3v6
     - settling
     - met: 1.245 us (at most 8) at ss_cold_3v6
   * - settle (summing and output slewing)
     - ss_hot_passives_bcs
     - settling
     - met: 1.133 us (at most 8) at ss_hot_passives_bcs
   * - settle (summing and output slewing)
     - ff_cold_passives_wcs
     - settling
     - met: 1.263 us (at most 8) at ff_cold_passives_wcs
   * - swing (output stage)
     - sf
     - swing_high
     - met: 2.482 mV (at most 150) at sf
   * - swing (output stage)
     - sf
     - swing_low
     - met: 2.6215 mV (at most 150) at sf
   * - swing (output stage)
     - fs
     - swing_high
     - met: 3.01 mV (at most 150) at fs
   * - swing (output stage)
     - fs
     - swing_low
     - met: 2.56639 mV (at most 150) at fs
   * - swing (output stage)
     - ff_hot_3v0
     - swing_high
     - met: 2.874 mV (at most 150) at ff_hot_3v0
   * - swing (output stage)
     - ff_hot_3v0
     - swing_low
     - met: 2.89971 mV (at most 150) at ff_hot_3v0
   * - swing (output stage)
     - ss_cold_3v6
     - swing_high
     - met: 2.907 mV (at most 150) at ss_cold_3v6
   * - swing (output stage)
     - ss_cold_3v6
     - swing_low
     - met: 2.1458 mV (at most 150) at ss_cold_3v6
   * - swing (output stage)
     - ss_hot_passives_bcs
     - swing_high
     - met: 4.05 mV (at most 150) at ss_hot_passives_bcs
   * - swing (output stage)
     - ss_hot_passives_bcs
     - swing_low
     - met: 3.06493 mV (at most 150) at ss_hot_passives_bcs
   * - swing (output stage)
     - ff_cold_passives_wcs
     - swing_high
     - met: 1.836 mV (at most 150) at ff_cold_passives_wcs
   * - swing (output stage)
     - ff_cold_passives_wcs
     - swing_low
     - met: 2.00535 mV (at most 150) at ff_cold_passives_wcs
   * - loop (loop stability)
     - sf
     - ugf_min
     - met: 883.2 kHz (at least 500) at sf
   * - loop (loop stability)
     - sf
     - ugf_ratio
     - met: 1.162 (at most 1.6) at sf
   * - loop (loop stability)
     - sf
     - phase_margin
     - met: 67.47 deg (at least 50) at sf
   * - loop (loop stability)
     - fs
     - ugf_min
     - met: 883.8 kHz (at least 500) at fs
   * - loop (loop stability)
     - fs
     - ugf_ratio
     - met: 1.185 (at most 1.6) at fs
   * - loop (loop stability)
     - fs
     - phase_margin
     - met: 67.53 deg (at least 50) at fs
   * - loop (loop stability)
     - ff_hot_3v0
     - ugf_min
     - met: 874.7 kHz (at least 500) at ff_hot_3v0
   * - loop (loop stability)
     - ff_hot_3v0
     - ugf_ratio
     - met: 1.183 (at most 1.6) at ff_hot_3v0
   * - loop (loop stability)
     - ff_hot_3v0
     - phase_margin
     - met: 63.88 deg (at least 50) at ff_hot_3v0
   * - loop (loop stability)
     - ss_cold_3v6
     - ugf_min
     - met: 904.3 kHz (at least 500) at ss_cold_3v6
   * - loop (loop stability)
     - ss_cold_3v6
     - ugf_ratio
     - met: 1.169 (at most 1.6) at ss_cold_3v6
   * - loop (loop stability)
     - ss_cold_3v6
     - phase_margin
     - met: 71.07 deg (at least 50) at ss_cold_3v6
   * - loop (loop stability)
     - ss_hot_passives_bcs
     - ugf_min
     - met: 834.3 kHz (at least 500) at ss_hot_passives_bcs
   * - loop (loop stability)
     - ss_hot_passives_bcs
     - ugf_ratio
     - met: 1.166 (at most 1.6) at ss_hot_passives_bcs
   * - loop (loop stability)
     - ss_hot_passives_bcs
     - phase_margin
     - met: 64.53 deg (at least 50) at ss_hot_passives_bcs
   * - loop (loop stability)
     - ff_cold_passives_wcs
     - ugf_min
     - met: 952.4 kHz (at least 500) at ff_cold_passives_wcs
   * - loop (loop stability)
     - ff_cold_passives_wcs
     - ugf_ratio
     - met: 1.182 (at most 1.6) at ff_cold_passives_wcs
   * - loop (loop stability)
     - ff_cold_passives_wcs
     - phase_margin
     - met: 70.53 deg (at least 50) at ff_cold_passives_wcs
   * - trim (trim DAC, nominal sample)
     - sf
     - (no row at this corner)
     - printed offset_untrimmed_mv=0.0517, offset_trimmed_mv=0.0517, trim_code=0, in_range=1, readings=7, step_mv=0.569, step_max_mv=0.5691, range_mv=17.64
   * - trim (trim DAC, nominal sample)
     - fs
     - (no row at this corner)
     - printed offset_untrimmed_mv=0.06686, offset_trimmed_mv=0.06686, trim_code=0, in_range=1, readings=7, step_mv=0.5807, step_max_mv=0.5807, range_mv=18
   * - trim (trim DAC, nominal sample)
     - ff_hot_3v0
     - (no row at this corner)
     - printed offset_untrimmed_mv=0.09575, offset_trimmed_mv=0.09575, trim_code=0, in_range=1, readings=7, step_mv=0.5277, step_max_mv=0.528, range_mv=16.36
   * - trim (trim DAC, nominal sample)
     - ss_cold_3v6
     - (no row at this corner)
     - printed offset_untrimmed_mv=0.04252, offset_trimmed_mv=0.04252, trim_code=0, in_range=1, readings=7, step_mv=0.6183, step_max_mv=0.6184, range_mv=19.17
   * - trim (trim DAC, nominal sample)
     - ss_hot_passives_bcs
     - (no row at this corner)
     - printed offset_untrimmed_mv=0.05612, offset_trimmed_mv=0.05612, trim_code=0, in_range=1, readings=7, step_mv=0.5266, step_max_mv=0.5267, range_mv=16.33
   * - trim (trim DAC, nominal sample)
     - ff_cold_passives_wcs
     - (no row at this corner)
     - printed offset_untrimmed_mv=0.0663, offset_trimmed_mv=0.0663, trim_code=0, in_range=1, readings=7, step_mv=0.6189, step_max_mv=0.619, range_mv=19.19
