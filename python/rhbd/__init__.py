"""Measurement code of rhbd_sram16x16: hold-SNM extraction (snm) and strike pulses (strike).

Product code: Python 3.11 with numpy and scipy only. Each module fails loudly (an exception, or a
non-zero exit from its command line) on missing or garbled input rather than printing a number.
"""
