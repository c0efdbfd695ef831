"""Ormira's model of the polyphase filter's image rejection, gain and noise."""
