"""ixora: SKY130 standard cells and their layout retargeter."""
