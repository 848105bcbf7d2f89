"""Bectil DAC design package: gm/ID lookup, sizing, INL/DNL extraction and the error model."""
