* The cells of the divider benches
.subckt divider top mid bottom
R1 top mid 10k
R2 mid bottom 10k
R3 mid tap 4.7k
C1 tap bottom 10n
.ends divider
