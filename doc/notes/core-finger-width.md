# Replicas drifted from the core at ss and ff

A ten-finger M1 drawn as one nf=10 instance ran 30 % above ten times its one-finger replica
at ss_cold. The kit's corner shift of the threshold depends on the instance's total width, so
a wide instance and a narrow one do not track over process.

Fix: every matched device in tia_core is a repeated single-finger instance of the same size
as its replica.
