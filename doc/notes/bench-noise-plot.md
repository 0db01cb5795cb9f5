# Both noise figures read the same plot

The first trim bench printed the same noise at the kept code and at code 7, because after its
second .noise it switched back to the plot of the first one by name. ngspice leaves the
integrated noise of the latest run as the current plot, and numbers the plots on.

Fix: the bench prints inoise_total straight after each .noise, without changing plots.
