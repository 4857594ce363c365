op-amp loop gain in the filter, narrow range, switches frozen in each phase
.include cells/ladder.spice

.param wide=0
.include benches/loop_filter.inc
