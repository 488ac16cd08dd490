"""simtah: SKY130 track-and-hold layout primitives, cells and measurements."""
