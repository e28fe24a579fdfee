Charge pump replica switch drop
===============================

The first pump had a fixed 50 uA replica branch with its switches scaled down in width from the main steering switches. In a DC check of the pump alone at tt (schematic, code 4, out = 0.55 V, up and dn both on), 16 uA flowed out of out, a 3.3% mismatch. The main switches dropped 0.29 V (PMOS) and 0.26 V (NMOS) at 490 uA, the narrow replica switches dropped a different amount, and the main and replica sources therefore worked at different drain voltages.

The replica is now half the main pump and follows the code through the same gate switches, and its switches are single fingers of the two-finger main switches. The switch current density then matches at every code, and the mismatch at out = 0.55 V fell below 0.1% at tt.
