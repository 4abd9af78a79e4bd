"""Measurements of the torrent-bridge benches."""
