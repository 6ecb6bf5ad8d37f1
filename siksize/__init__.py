"""siksize: sensor read-out latches and level shifters on SKY130."""

__version__ = "0.1.0"
