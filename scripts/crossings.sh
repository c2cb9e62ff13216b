#!/bin/sh
# one bench at its crossed corners, in turn; prints the figures and the rows into BENCH.summary
bench=$1
case "$bench" in
    staircase) corners="ss_cold_rc_low ff_hot_rc_high" ;;
    comparator|clocks|phase_driver|switch)
        corners="ss_hot ss_cold_high ff_hot_low ff_cold ss_cold_rc_low ff_hot_rc_high sf fs" ;;
    *) corners="ss_hot ss_cold_high ff_hot_low ff_cold ss_cold_rc_low ff_hot_rc_high" ;;
esac

summary=build/crossings/$bench.summary
: > "$summary"
for corner in $corners; do
    log=build/crossings/$bench.$corner.log
    signoff sim corners/crossings.toml "$bench" --corner "$corner" --samples 0 > "$log" 2>&1
    echo "$bench $corner: exit $?" >> "$summary"
    grep -E "^$bench $corner:|^row " "$log" >> "$summary"
done
