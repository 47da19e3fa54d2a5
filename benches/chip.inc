* chaband with its host and the schematic core

.include ../spice/core.spice
.include chip_host.inc
