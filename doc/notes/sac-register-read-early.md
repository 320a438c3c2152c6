# SAC bench read the register's outputs before they had changed

The first whole sign-off run failed sac_logic_pattern at ss_cold with 18 failures, every one
"en3 wrong after lclk" or "sgn3 wrong after lclk", while tt and ff_hot read 0. The bench read
en3 and sgn3 at 50 ns into each cycle, 2 ns after the lclk source's edge at 48 ns. At ss_cold the
register's new value arrives later than that, through the buf_4 on lclk, the input buffer, the
bridges and the output buffer, so the bench saw the previous cycle's debt.

The bench now reads them at 53 ns, 5 ns after the lclk edge, which is the time the enables are
allowed. ss_cold then reads 0 failures of 176 checks.
