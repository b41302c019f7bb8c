# Pump solve at ff in the charge run

The charge run seeds its transient with the DC solution of the bias and pump alone. Once the preset, enable and code pins were driven through 200 Ω, that solve failed at ff (−40 °C) with every node at NaN and "Timestep too small" on the preset node, while tt and ss solved. It is the fault that the cp bench's static decks already meet at ff −40 °C, where off devices leave some nodes with almost no conductance.

The operating point of the charge transient itself then failed at ff in the same way, on the reference driver's node. Both solves now use the cp bench's shunted options (10 GΩ from every node to ground). The shunts carry about 30 pA at vctrl, which moves each comparison's charge by well under 0.1 aC. Seen in the model bench at ff.
