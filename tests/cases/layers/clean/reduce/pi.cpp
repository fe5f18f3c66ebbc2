#include "rc/tree.h"
