#pragma once

#include <stdexcept>

namespace nepmeasure {

// Every input or measurement failure, with a one-line message.
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace nepmeasure
