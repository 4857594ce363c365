op-amp loop gain in the filter, wide range, switches frozen in each phase
.include cells/ladder.spice

.param wide=1
.include benches/loop_filter.inc
