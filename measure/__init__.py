"""Measurements that turn the benches' waveforms into figures."""
