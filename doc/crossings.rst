Crossings
=========

The sign-off corners pair slow devices with low supply and cold, and fast devices with high supply and heat. The crossings run takes each block's shortest bench to the other ends of those ranges, with nominal devices, because a block can lose its headroom or its speed where the corners do not look. ``make crossings`` runs it from ``benches/crossings.toml`` and prints the table below with ``epiresidualcount/crossings.py``. CI does not run it.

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
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 70 C
     - low
   * - ss_cold_low_rc
     - ss
     - 1.71 V
     - -20 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.89 V
     - 70 C
     - high

The offset bench is left out, because its trip point is a mismatch figure and the kit refuses its statistical models without samples. Rows that the specification gives at one corner only (code_5n_tt, fold_tt and idd_20n at tt, residue_ff at ff_hot) are printed here for comparison, and their misses here are no failures.

Results
-------

The run below was made by ``make crossings`` on commit 54a37b3, with the core extracted from its drawn layout and bias and OTA on the schematic. The table is the output of ``epiresidualcount/crossings.py`` for that run, less the stretch row pulse_only_2n, which reads -100% at every corner because a plain pulse count at 2 nA is zero.

Every block works at every crossing: the loop keeps 82 deg or more of phase margin with boost off and on, the folding branches keep 12.4 uA or more, the comparator starts within 0.7 us and the crossing-to-switch delay stays at 14.3 ns or less. The transfer rows miss at two crossings, and both misses follow the reset residue, which depends on the passive corner against the transistors. With low R and C at ss and -20 C the reset leaves 5.1% of the packet on Cf, the 2 nA code reads +3.46% and the 20 nA code -4.47%. At ff, 70 C and 1.71 V the residue is +3.4%, with +2.53% at 2 nA and -3.58% at 20 nA. With high R and C at ff the residue is -2.4%, and both transfer rows still hold. The boost strength and its fade were sized at the sign-off corners only, where the residue stays within +1.6% and -0.2%. These misses, and the output node above its own 36 fF row, are listed in ``signoff/pending``.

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
     - 1.26382 (at least 1.35, at most 1.95) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - code_5n
     - met on the schematic
     - 1.26382 (at least 1.1, at most 2.3) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - fused_2n
     - met on the schematic
     - -1.09339 % (at least -2, at most 2) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - fused_20n
     - met on the schematic
     - -1.63437 % (at least -3, at most 3) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - idd_20n
     - missed on the schematic
     - 165.662 uA (at most 160) at ff_hot_high_rc
   * - channel
     - ff_hot_high_rc
     - residue_ff
     - missed on the schematic
     - -2.40354 % (at least -0.5, at most 0.5) at ff_hot_high_rc
   * - channel
     - ff_hot_low_supply
     - code_5n_tt
     - met on the schematic
     - 1.57791 (at least 1.35, at most 1.95) at ff_hot_low_supply
   * - channel
     - ff_hot_low_supply
     - code_5n
     - met on the schematic
     - 1.57791 (at least 1.1, at most 2.3) at ff_hot_low_supply
   * - channel
     - ff_hot_low_supply
     - fused_2n
     - missed on the schematic
     - 2.53457 % (at least -2, at most 2) at ff_hot_low_supply
   * - channel
     - ff_hot_low_supply
     - fused_20n
     - missed on the schematic
     - -3.57912 % (at least -3, at most 3) at ff_hot_low_supply
   * - channel
     - ff_hot_low_supply
     - idd_20n
     - met on the schematic
     - 159.125 uA (at most 160) at ff_hot_low_supply
   * - channel
     - ff_hot_low_supply
     - residue_ff
     - missed on the schematic
     - 3.40535 % (at least -0.5, at most 0.5) at ff_hot_low_supply
   * - channel
     - ss_cold_high_supply
     - code_5n_tt
     - missed on the schematic
     - 1.27592 (at least 1.35, at most 1.95) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - code_5n
     - met on the schematic
     - 1.27592 (at least 1.1, at most 2.3) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - fused_2n
     - met on the schematic
     - 0.768945 % (at least -2, at most 2) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - fused_20n
     - met on the schematic
     - -2.4542 % (at least -3, at most 3) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - idd_20n
     - met on the schematic
     - 158.561 uA (at most 160) at ss_cold_high_supply
   * - channel
     - ss_cold_high_supply
     - residue_ff
     - met on the schematic
     - 0.230887 % (at least -0.5, at most 0.5) at ss_cold_high_supply
   * - channel
     - ss_cold_low_rc
     - code_5n_tt
     - met on the schematic
     - 1.63599 (at least 1.35, at most 1.95) at ss_cold_low_rc
   * - channel
     - ss_cold_low_rc
     - code_5n
     - met on the schematic
     - 1.63599 (at least 1.1, at most 2.3) at ss_cold_low_rc
   * - channel
     - ss_cold_low_rc
     - fused_2n
     - missed on the schematic
     - 3.46087 % (at least -2, at most 2) at ss_cold_low_rc
   * - channel
     - ss_cold_low_rc
     - fused_20n
     - missed on the schematic
     - -4.46849 % (at least -3, at most 3) at ss_cold_low_rc
   * - channel
     - ss_cold_low_rc
     - idd_20n
     - met on the schematic
     - 152.36 uA (at most 160) at ss_cold_low_rc
   * - channel
     - ss_cold_low_rc
     - residue_ff
     - missed on the schematic
     - 5.1263 % (at least -0.5, at most 0.5) at ss_cold_low_rc
   * - cout
     - ff_hot_high_rc
     - cout_max
     - missed on the schematic
     - 42.14772 fF (at most 36) at ff_hot_high_rc
   * - cout
     - ff_hot_low_supply
     - cout_max
     - missed on the schematic
     - 46.82179 fF (at most 36) at ff_hot_low_supply
   * - cout
     - ss_cold_high_supply
     - cout_max
     - missed on the schematic
     - 41.28577 fF (at most 36) at ss_cold_high_supply
   * - cout
     - ss_cold_low_rc
     - cout_max
     - missed on the schematic
     - 42.42001 fF (at most 36) at ss_cold_low_rc
   * - delay
     - ff_hot_high_rc
     - reset_delay
     - met on the schematic
     - 12.1123 ns (at most 15) at ff_hot_high_rc
   * - delay
     - ff_hot_low_supply
     - reset_delay
     - met on the schematic
     - 12.6276 ns (at most 15) at ff_hot_low_supply
   * - delay
     - ss_cold_high_supply
     - reset_delay
     - met on the schematic
     - 12.9567 ns (at most 15) at ss_cold_high_supply
   * - delay
     - ss_cold_low_rc
     - reset_delay
     - met on the schematic
     - 14.3093 ns (at most 15) at ss_cold_low_rc
   * - loop
     - ff_hot_high_rc
     - ctia_pm
     - met on the schematic
     - 83.64603 deg (at least 55) at ff_hot_high_rc
   * - loop
     - ff_hot_low_supply
     - ctia_pm
     - met on the schematic
     - 83.52147 deg (at least 55) at ff_hot_low_supply
   * - loop
     - ss_cold_high_supply
     - ctia_pm
     - met on the schematic
     - 84.34825 deg (at least 55) at ss_cold_high_supply
   * - loop
     - ss_cold_low_rc
     - ctia_pm
     - met on the schematic
     - 84.24368 deg (at least 55) at ss_cold_low_rc
   * - loop_boost
     - ff_hot_high_rc
     - ctia_pm_boost
     - met on the schematic
     - 81.85554 deg (at least 55) at ff_hot_high_rc
   * - loop_boost
     - ff_hot_low_supply
     - ctia_pm_boost
     - met on the schematic
     - 81.74708 deg (at least 55) at ff_hot_low_supply
   * - loop_boost
     - ss_cold_high_supply
     - ctia_pm_boost
     - met on the schematic
     - 82.4458 deg (at least 55) at ss_cold_high_supply
   * - loop_boost
     - ss_cold_low_rc
     - ctia_pm_boost
     - met on the schematic
     - 82.3669 deg (at least 55) at ss_cold_low_rc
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
     - ff_hot_low_supply
     - fold_min
     - met on the schematic
     - 12.43372 uA (at least 6) at ff_hot_low_supply
   * - ota_step
     - ff_hot_low_supply
     - fold_tt
     - met on the schematic
     - 12.43372 uA (at least 10) at ff_hot_low_supply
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
   * - ota_step
     - ss_cold_low_rc
     - fold_min
     - met on the schematic
     - 12.66211 uA (at least 6) at ss_cold_low_rc
   * - ota_step
     - ss_cold_low_rc
     - fold_tt
     - met on the schematic
     - 12.66211 uA (at least 10) at ss_cold_low_rc
   * - startup
     - ff_hot_high_rc
     - comp_startup
     - met
     - 0 us (at most 5) at ff_hot_high_rc
   * - startup
     - ff_hot_low_supply
     - comp_startup
     - met
     - 0 us (at most 5) at ff_hot_low_supply
   * - startup
     - ss_cold_high_supply
     - comp_startup
     - met
     - 0 us (at most 5) at ss_cold_high_supply
   * - startup
     - ss_cold_low_rc
     - comp_startup
     - met
     - 0.66064 us (at most 5) at ss_cold_low_rc


Residue against the static settling time
----------------------------------------

The residue follows the time from the end of boost to the switch opening, over which the loop settles on static bias. The table takes t_p and the boost time from the delay bench and the residue from the channel bench, at the crossings from the run of commit 54a37b3 above and at the sign-off corners from the CI run of commit 6e53ad4.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_p (ns)
     - Boost (ns)
     - Static time (ns)
     - Residue (% of the packet)
   * - ff_hot_high_rc
     - 29.8
     - 11.8
     - 18.0
     - -2.40
   * - ss_cold_high_supply
     - 28.7
     - 12.9
     - 15.8
     - +0.23
   * - ss_cold
     - 27.1
     - 12.8
     - 14.3
     - +1.63
   * - ff_hot
     - 24.3
     - 10.2
     - 14.1
     - -0.21
   * - tt
     - 24.3
     - 10.8
     - 13.4
     - +1.33
   * - ff_hot_low_supply
     - 21.2
     - 9.3
     - 11.8
     - +3.41
   * - ss_cold_low_rc
     - 21.0
     - 11.1
     - 9.9
     - +5.13

Within one transistor corner the residue falls by about 0.6% to 1.6% of the packet for each ns of static time. Both delays are set by MIM capacitors charged from the bias mirror, so they move by about 11% with the capacitor corner and by about 5% with the supply, while the loop settles at a rate set by the transistors and the 10 pF detector. The misses come where the two move apart. A static time that follows the loop rather than the MIM corner is the mend, and it gives up the tracking of t_p with Cf that keeps the 20 nA error equal over the capacitor corners. It changes the design and has not been tried, so the three misses stay listed in ``signoff/pending``.
