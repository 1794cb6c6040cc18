# Transfer bench past its time-out

The transfer bench swept the twenty cell states and then all 256 codes, one block of ten points a code, and bounded the difference between the two transfers (cells_transfer_error). The code sweep changes several lines in most blocks and took about 0.45 s a point with its restarts, so the run needed about 23 minutes alone against its 10-minute time-out, and the row never left the pending list (clean-clone CI runs of 455a8a4 and cfe294b).

The bench now sweeps only the codes where a sum of cell states is most likely to part from the swept transfer: codes 0 and 255 and both sides of every MSB carry (16k - 1 and 16k), 32 codes. In ascending order (0, 15, 16, 31, 32 and on) every block turned four or five cells over, and the first run at tt_1v80_27 (Sparse, about eight simulations on the machine) had restarted nine times and not finished its carry sweep when it was cut at 10 minutes. The codes 16k are therefore swept upwards and the codes 16k - 1 downwards from 255, so that every block turns one cell over except the step from 240 to 255. That order ran through with one restart, in 310 s with the same solver and load, and in 130 s with the static decks of b4e1377 (doc/static.md, section 6). `make transfer` keeps the whole 256-code sweep in benches/transfer_full.sp.
