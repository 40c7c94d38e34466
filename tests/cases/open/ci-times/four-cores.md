# make test stage times

Last run: 2026-01-01 00:00 UTC at 0000000 on 4 cores of 8 (demo CPU); wall time 900 s (15 min); 2 passed, 0 failed.
