# Layout reader cases

The .mag files in this folder are hand-written test cases for
nowsem_meas/layout.py, not output of Magic. Each holds only what the
reader looks for, with numbers chosen so that every centre is known by
hand. The four instances of scaled.mag are shifted, turned a quarter,
and mirrored, so that a lost magscale, a swapped sign or a transposed
transform moves at least one centre.

| Instance | transform | box | Centre in scaled.mag (um) |
|---|---|---|---|
| xa | 1 0 3100 0 1 660 | -258 -488 258 488 | 15.5, 3.3 |
| xb | 1 0 1000 0 1 2000 | -100 -50 300 150 | 5.5, 10.25 |
| xc | 0 -1 1000 1 0 0 | 0 0 200 100 | 4.75, 0.5 |
| xd | -1 0 500 0 1 -300 | 0 0 200 100 | 2.0, -1.25 |

unscaled.mag places xa alone without a magscale line, so its centre is
31.0, 6.6 um. Every file named garbled_*.mag must be refused.
