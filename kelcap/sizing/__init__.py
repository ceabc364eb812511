"""Smallest-area sizing of the CCII integrator."""
