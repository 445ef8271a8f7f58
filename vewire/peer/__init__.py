"""Peer tools run beside vewire on the same work (CharLib), never needed by vewire's own models."""
