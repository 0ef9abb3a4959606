# Design failures

Each failure met while building pegspread, with its cause and the fix we took. The run that showed it is named
with each.

## d_cosim drops input ports wider than 32 bits

The first behavioural loop ran with the logic frozen: no fs edge ever reached the Verilog. ngspice's d_cosim with
Icarus passes at most 32 bits through one port, and our wrapper took all 55 inputs (fs, rst_n, count, q) as one
vector. A bench with the clock on bit 32 of a 33-bit port showed no edge, while the same clock on a 32-bit port
did. The wrapper now takes its inputs as two ports of 23 and 32 bits.

## Code outputs at zero through reset

In the same behavioural run the DCO ran band 0, code 0 through reset and jumped to the preset code at the first
loop cycle. The loop then started with a 370 MHz frequency error, far beyond the fine bank's reach, and slipped
cycles without end. The code registers of the logic now reset to the preset band and code, so the DCO already runs
the preset through reset.
