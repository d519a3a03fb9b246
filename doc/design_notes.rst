Design notes
============

Each failure met while the circuit was designed is kept here with its cause and its fix. Figures name the run
that made them and whether it was a schematic, model or extracted run.

