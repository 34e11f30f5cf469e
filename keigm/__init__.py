"""gm/ID and optimiser sizing of fully differential OTAs with CMFB on SKY130."""
__version__ = "0.1.0"
