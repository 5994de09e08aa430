"""Measurement code for the bamvale-muldiv sign-off figures."""
