#include "characterise/kit.h"
#include "reduce/pi.h"
