"""SKYCID loop transform, modulator measurements and kit helpers."""
