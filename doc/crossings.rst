Crossings
=========

The sign-off corners pair slow devices with low supply and fast devices with high supply, each both cold and hot, and since the crossings of the first run they also hold slow devices with low R and C (ss_cold_low_rc) and fast devices at the low supply (ff_hot_low_supply). The crossings run takes each block's shortest bench to two of the combinations that the seven corners leave out, slow devices cold at the high supply and fast devices hot with high R and C, with nominal devices, because a block can lose its headroom or its speed where the corners do not look. ``make crossings`` runs it from ``benches/crossings.toml`` and prints the table below with ``epiresidualcount/crossings.py``. CI does not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_cold_high_supply
     - ss
     - 1.89 V
     - -20 C
     - high
   * - ff_hot_high_rc
     - ff
     - 1.89 V
     - 70 C
     - high

The offset and channel_mc benches are left out, because their figures are mismatch figures. Rows that the specification gives at one corner only (code_5n_tt, fold_tt and idd_20n at tt, residue_ff at ff_hot) are printed for comparison, and their misses here are no failures.

Results
-------

The run below was made by ``make crossings`` on commit 6806129, with the core extracted from its drawn layout and bias and OTA on the schematic. The table is the output of ``epiresidualcount/crossings.py`` for that run, less the stretch row pulse_only_2n, which reads -100% at both corners because a plain pulse count at 2 nA is zero.

Every block works at both crossings: the loop keeps 83.6 deg or more of phase margin with the switch closed and 81.9 deg with boost on, the folding branches keep 12.7 uA or more, the comparator starts at once and the crossing-to-switch delay is 11.1 ns or less. The transfer rows hold at both: fused_2n reads +0.63% and -0.95%, and fused_20n -2.20% and -1.39%. The reset residue is +0.27% of the packet at ss_cold_high_supply and -2.39% at ff_hot_high_rc, where the high MIM corner lengthens the static settling time after boost and more of the fade runs past the opening. The input error at the opening after a natural reset, less that after a forced one, is 43.0 uV and 27.1 uV against the own row's 13 uV, smaller than at the seven sign-off corners (90 uV to 225 uV) but open as it is there. The output node is 40.8 fF and 41.5 fF against its own 36 fF. These misses are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Row
     - Status
     - Figure
   * - channel
     - ff_hot_high_rc
     - code_5n_tt
     - missed on the schematic
     - 1.27085 (at least 1.35, at most 1.95) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - code_5n
     - met on the schematic
     - 1.27085 (at least 1.1, at most 2.3) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - fused_2n
     - met on the schematic
     - -0.954061 % (at least -2, at most 2) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - fused_20n
     - met on the schematic
     - -1.39304 % (at least -3, at most 3) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - idd_20n
     - missed on the schematic
     - 162.719 uA (at most 160) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - residue
     - missed on the schematic
     - -2.38886 % (at least -0.5, at most 0.5) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - fused_2n_held
     - met on the schematic
     - -0.954061 % (at least -2, at most 2) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - fused_20n_held
     - met on the schematic
     - -1.39304 % (at least -3, at most 3) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - residue_ff
     - missed on the schematic
     - -2.38886 % (at least -0.5, at most 0.5) at ff_hot_high_rc
   * - channel
     - ss_cold_high_supply
     - code_5n_tt
     - missed on the schematic
     - 1.28102 (at least 1.35, at most 1.95) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - code_5n
     - met on the schematic
     - 1.28102 (at least 1.1, at most 2.3) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - fused_2n
     - met on the schematic
     - 0.632233 % (at least -2, at most 2) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - fused_20n
     - met on the schematic
     - -2.19641 % (at least -3, at most 3) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - idd_20n
     - met on the schematic
     - 157.366 uA (at most 160) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - residue
     - met on the schematic
     - 0.270259 % (at least -0.5, at most 0.5) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - fused_2n_held
     - met on the schematic
     - 0.632233 % (at least -2, at most 2) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - fused_20n_held
     - met on the schematic
     - -2.19641 % (at least -3, at most 3) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - residue_ff
     - met on the schematic
     - 0.270259 % (at least -0.5, at most 0.5) at ss_cold_high_supply
   * - cout
     - ff_hot_high_rc
     - cout_max
     - missed on the schematic
     - 41.48528 fF (at most 36) at ff_hot_high_rc
   * - cout
     - ss_cold_high_supply
     - cout_max
     - missed on the schematic
     - 40.76566 fF (at most 36) at ss_cold_high_supply
   * - delay
     - ff_hot_high_rc
     - reset_delay
     - met on the schematic
     - 10.9521 ns (at most 15) at ff_hot_high_rc
   * - delay
     - ss_cold_high_supply
     - reset_delay
     - met on the schematic
     - 11.0746 ns (at most 15) at ss_cold_high_supply
   * - loop
     - ff_hot_high_rc
     - ctia_pm
     - met on the schematic
     - 83.64609 deg (at least 55) at ff_hot_high_rc
   * - loop
     - ss_cold_high_supply
     - ctia_pm
     - met on the schematic
     - 84.34888 deg (at least 55) at ss_cold_high_supply
   * - loop_boost
     - ff_hot_high_rc
     - ctia_pm_boost
     - met on the schematic
     - 81.856 deg (at least 55) at ff_hot_high_rc
   * - loop_boost
     - ss_cold_high_supply
     - ctia_pm_boost
     - met on the schematic
     - 82.44729 deg (at least 55) at ss_cold_high_supply
   * - ota_step
     - ff_hot_high_rc
     - fold_min
     - met on the schematic
     - 12.66278 uA (at least 6) at ff_hot_high_rc
   * - ota_step
     - ff_hot_high_rc
     - fold_tt
     - met on the schematic
     - 12.66278 uA (at least 10) at ff_hot_high_rc
   * - ota_step
     - ss_cold_high_supply
     - fold_min
     - met on the schematic
     - 12.86893 uA (at least 6) at ss_cold_high_supply
   * - ota_step
     - ss_cold_high_supply
     - fold_tt
     - met on the schematic
     - 12.86893 uA (at least 10) at ss_cold_high_supply
   * - reset_settle
     - ff_hot_high_rc
     - dump_settle
     - missed on the schematic
     - 27.1 uV (at least -13, at most 13) at ff_hot_high_rc
   * - reset_settle
     - ss_cold_high_supply
     - dump_settle
     - missed on the schematic
     - 43 uV (at least -13, at most 13) at ss_cold_high_supply
   * - startup
     - ff_hot_high_rc
     - comp_startup
     - met
     - 0 us (at most 5) at ff_hot_high_rc
   * - startup
     - ss_cold_high_supply
     - comp_startup
     - met
     - 0 us (at most 5) at ss_cold_high_supply
