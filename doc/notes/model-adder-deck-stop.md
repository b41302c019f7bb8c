# Adder noise deck ends before the adder's first edge

Once the PFD deck started from idle, the model bench at ss with every local net at 0.30 fF stopped one deck later with "no output edge after the release", in the adder and buffer run of the jitter estimate. That run releases rstb at 0.8 ns and traces the first rising output edge after 1.1 ns, and it ended at 1.75 ns.

The adder's reset synchroniser released its second stage (rs2) at 1.19 ns, and the first output edge after it came at 1.97 ns, 1.17 ns after rstb. At 0.15 fF that edge comes before 1.75 ns at every corner. The output made one pulse at 0.99 ns from its state before the release, which the measure leaves out, and then held until the adder left reset. The same deck run to 3 ns showed this.

The run now goes again to 2.75 ns when no output edge after the release has come by 1.75 ns, and the measure stops when there is none by then either. At nominal wire load the run and its cost are as before. At ss with 0.30 fF the second run found the edge, whose chain passes the merged phase gate of path A (gate0.l and gate0.g, 1.9 and 1.8 ps), and the adder's share of the jitter came to 0.85 ps. Seen in the model bench at ss with `--at wire_cap=0.3e-15`.
