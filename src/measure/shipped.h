#pragma once

#include <string>

#include "liberty/reader.h"
#include "measure/characterise.h"
#include "measure/library.h"

namespace refin::measure {

// Thresholds, derate, voltage and temperature of a shipped library header.
Conditions read_conditions(const liberty::Group& library);

// The header's normalized_driver_waveform of that name.
DriverWaveform driver_waveform(const liberty::Group& library, const std::string& name);

// Pins, functions, area, limits and the timing grid of a shipped cell.
CellSpec cell_spec(const liberty::ShippedCell& shipped);

}  // namespace refin::measure
