# The standby bench's measures, on signals with known answers

test standby-1 {2.1 uA at the second reading, 0.1 uA above the first} -body {
    set values [runDeck standby_current_rising.sp]
    list [near [dict get $values standby_ua] 2.1 0.001] [near [dict get $values standby_drift_pct] 4.762 0.01]
} -result {ok ok}

test standby-2 {2.0 uA at the second reading, 0.1 uA below the first} -body {
    set values [runDeck standby_current_falling.sp]
    list [near [dict get $values standby_ua] 2.0 0.001] [near [dict get $values standby_drift_pct] 5.0 0.01]
} -result {ok ok}

test standby-3 {no supply current, no standby figures} -body {
    set values [runDeck standby_current_missing.sp]
    list [dict exists $values standby_ua] [dict exists $values standby_drift_pct]
} -result {0 0}

test standby-4 {back in the band for good 0.8195 us after en, past an earlier overshoot} -body {
    near [dict get [runDeck standby_wake_known.sp] wake_time_us] 0.8195 0.002
} -result ok

test standby-5 {a later excursion out of the band sets the wake time} -body {
    near [dict get [runDeck standby_wake_swapped.sp] wake_time_us] 1.5675 0.002
} -result ok

test standby-6 {the 100 mV overshoot is the worst, first or last} -body {
    list [near [dict get [runDeck standby_wake_known.sp] wake_overshoot_mv] 100 0.5] \
        [near [dict get [runDeck standby_wake_swapped.sp] wake_overshoot_mv] 100 0.5]
} -result {ok ok}

test standby-7 {below 50 mV for good 0.4995 us after en falls} -body {
    list [near [dict get [runDeck standby_wake_known.sp] sleep_time_us] 0.4995 0.002] \
        [near [dict get [runDeck standby_wake_swapped.sp] sleep_time_us] 0.4995 0.002]
} -result {ok ok}

test standby-8 {the -200 mV dip is the undershoot, first or last} -body {
    list [near [dict get [runDeck standby_wake_known.sp] sleep_undershoot_mv] -200 0.5] \
        [near [dict get [runDeck standby_wake_swapped.sp] sleep_undershoot_mv] -200 0.5]
} -result {ok ok}

test standby-9 {0.4 mA through both switches while waking and 0.7 mA while going to sleep} -body {
    set values [runDeck standby_wake_known.sp]
    list [near [dict get $values wake_through_ma] 0.4 0.005] [near [dict get $values sleep_through_ma] 0.7 0.005] \
        [near [dict get $values through_ma] 0.7 0.005]
} -result {ok ok ok}

test standby-10 {0.7 mA while waking over 0.4 mA while going to sleep} -body {
    set values [runDeck standby_wake_swapped.sp]
    list [near [dict get $values wake_through_ma] 0.7 0.005] [near [dict get $values through_ma] 0.7 0.005]
} -result {ok ok}

test standby-11 {an output that never settles gives no wake or sleep time} -body {
    set values [runDeck standby_wake_unsettled.sp]
    list [dict exists $values wake_time_us] [dict exists $values sleep_time_us] \
        [near [dict get $values wake_overshoot_mv] 0 0.001]
} -result {0 0 ok}

test standby-12 {en that never rises gives no wake-up or sleep figures} -body {
    set values [runDeck standby_wake_no_en.sp]
    list [dict exists $values wake_time_us] [dict exists $values wake_overshoot_mv] \
        [dict exists $values sleep_time_us] [dict exists $values sleep_undershoot_mv] [dict exists $values through_ma]
} -result {0 0 0 0 0}
