"""lullclock: SKY130 cells sized for the least energy per clock."""

__version__ = "0.1.0"
