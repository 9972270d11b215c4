Design notes
============

Each failure met while designing is kept here with its cause and its fix, block by block. Figures name the run
that made them and say whether they come from the schematic, the model or an extracted layout.
