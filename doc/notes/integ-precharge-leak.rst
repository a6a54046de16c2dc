Precharge leakage moving the held residue
=========================================

Once the pair stopped conducting after the window, the held difference still shrank by 1.4%
before the store edge at ff_hot, 0.27% at ss_hot and 0.23% at tt and 125 C. The precharge PMOS
(10/0.15 um) leak from VDD into both plates, and more into the lower one, whose source-drain
voltage is larger.

Fix: the precharge devices are 20/0.3 um, the same on-resistance at a fraction of the off
current. The held difference now moves by at most 0.03% (ss_hot) between the first BE strobe and
the store edge.
