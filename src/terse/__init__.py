"""TERSE: a Liberty toolkit for sky130_fd_sc_hd sequential cells."""

__version__ = "0.1.0"
