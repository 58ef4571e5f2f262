"""FULCRA measurement package: ngspice runner, trim, TC, settling and design tables."""
