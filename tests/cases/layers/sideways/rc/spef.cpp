#include "spice/files.h"
