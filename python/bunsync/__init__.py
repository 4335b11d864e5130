from bunsync import measure, waveform

__all__ = ["measure", "waveform"]
