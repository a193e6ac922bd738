sleep model: wordline and output holders
* One row's drivers and one read column asleep, with ISO high from VDD and VDDP at 0 V. The
* holders' gates hang on ISO and segment 1's state, both high in sleep and taken here from one
* source, so the current that it delivers is what they draw from VDD. The
* macro has 16 rows and 32 read columns.

Viso_row iso_row 0 {vdd}
Viso_column iso_column 0 {vdd}
Vvddp vddp 0 0
Vlow low 0 0

XR low low low low low low low low iso_row iso_row rwla rwlb fen wwl vddp 0 dec_row
XC rbl low low low iso_column q vddp 0 column

* wordline wire and output load
Crwla rwla 0 25f
Crwlb rwlb 0 25f
Cfen fen 0 25f
Cwwl wwl 0 40f
Cq q 0 20f

.option method=gear gmin=1e-15

.control
set num_threads=1
save i(viso_row) i(viso_column)
set wr_singlescale
set wr_vecnames
foreach temperature -40 100
  foreach supply 1.62 1.98
    alter viso_row dc=$supply
    alter viso_column dc=$supply
    option temp=$temperature
    tran 10n 200u 0 10u
    wrdata sleep_holders_{$temperature}_{$supply}.txt i(viso_row) i(viso_column)
  end
end
.endc
.end
