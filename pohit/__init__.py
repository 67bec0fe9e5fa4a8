"""Pohit: single-event-transient (SET) and NLDM timing characterisation of standard cells."""
__version__ = "0.1.0"
