"""SKYCID loop transform and model, block runs, measurements and kit helpers."""
