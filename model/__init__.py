"""Behavioural model of one column-buffer channel, built from block simulations."""
