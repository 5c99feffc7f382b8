# Design failures

Each failure met while building Prephase, with its cause and the fix.

## Logic and benches

- **The d_cosim instance would not load ("NULL connection found").** The bridge output for the Null control was a net named `null`, which XSPICE reads as an unconnected port. The net is called `nulling` in every deck and in the analog top.
- **A directed logic check read code 5 as 3.** The behavioural comparator in the logic bench added two 3-bit codes in 3-bit width before halving them, so 6 + 5 wrapped. The bench converts each code to real before adding.
- **The bench schedule was one clock late.** It placed the start of Wake one clock after the first rising edge after reset, while the logic starts there. The schedule now starts at that edge, and a test holds it to the 25 ns and 115 ns seen in a d_cosim run.
