from measure.records import MeasureError, Record, read_record

__all__ = ["MeasureError", "Record", "read_record"]
