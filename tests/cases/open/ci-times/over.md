# make test stage times

Last run: 2026-01-01 00:00 UTC at 0000000 on 2 cores of 2 (demo CPU); wall time 1801 s (30 min); 2 passed, 0 failed.
