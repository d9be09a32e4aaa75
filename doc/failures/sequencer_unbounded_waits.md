# Sequencer waits without a bound

COUNT waited for `counter_done`, and the frequency counter stays armed until it sees a valid word. CLOSE_WAIT waited for a valid word for the seed. LOCK_WAIT started band search again after every lock time-out, with no limit. A stuck sampler or a level that can not lock therefore kept the sequencer out of RUN and FAIL for good. `cal_fail` never rose, and a level request was never acknowledged, since requests are taken only in RUN or FAIL.

In the Verilator sequencer test, the logic of commit 9bae629 with a sampler stuck at 000000000 (in band search, before the seed, or after loss of lock in a locked run) and with a reference that toggles by 5 TDC steps every 10 cycles, which keeps the level from ever locking, never raised `cal_fail`. A request for another level made during each was never acknowledged. The level that never locks waited for lock 9 times in the test's window and kept going.

## Fix

COUNT and CLOSE_WAIT end in FAIL after WAIT_LIMIT cycles (1024). The counter's armed wait lies inside COUNT, so the same bound covers it. A level may be calibrated again RETRY_LIMIT times (3) after its first calibration, after a lock time-out or a loss of lock, and the next attempt goes to FAIL. The count restarts when a level is taken from a request, when its codes are stored, and in HOLD. FAIL takes the next request as before.

At commit 2aeaeb6 the sequencer test reads `cal_fail` 1023 cycles after COUNT or CLOSE_WAIT is entered with the stuck sampler, 1027 cycles after it leaves RUN on loss of lock in a locked run, and after four waits for lock for the level that never locks. Each request is acknowledged two cycles after `cal_fail`, and the requested level at FCW 6 then locks. In the logic bench (model with the typed-in nominal figures) a stuck sampler after lock at FCW 12 gives `cal_fail` 1033 cycles later, and the level that never locks gives it 79,723 cycles after reset, bias wait included.
