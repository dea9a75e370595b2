"""Ribclock-fll behavioural model and measurements."""
