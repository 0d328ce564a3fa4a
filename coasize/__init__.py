"""Sizing of 6T SRAM bitcells for SKY130."""
